fagus-swap cmrr: front end, common-mode rejection of the magnitude against frequency at +0.35 V

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 2

* inputs, 5 kOhm a side, +0.35 V around 0.6 V
* The common-mode source drives both sides. The differential run moves the AC
* drive to the two side sources, so both runs share one operating point.
vcommon cm 0 dc 0.6 ac 1
vplus vinp_source cm dc 0.175 ac 0
vminus vinn_source cm dc -0.175 ac 0
rplus vinp_source vinp 5k
rminus vinn_source vinn 5k

* Routing held straight (SWP low, VINP to the NMOS follower), which is right for
* a positive input.
vswap swp 0 0
vtrack trk 0 {vdd}
vshort short 0 0

xiref ibn ibp vcm vcmt vref 0 vdd vss fs_iref
xcmsense vinp vinn cms vss fs_cmsense
xswap vinp vinn cms gn gp swp trk short vdd vss fs_swap
xfollow gn gp cms fn fp rn rp ibn ibp 0 vdd vss fs_followers
.nodeset v(vcm)=0.6 v(vcmt)=0.7 v(cms)=0.6

* loads while tracking: one CDAC section each and the wire estimates
xloadfn fn vss cap_cmim w=31.95u l=31.95u
xloadfp fp vss cap_cmim w=31.95u l=31.95u
xloadrn rn vss cap_cmim w=31.95u l=31.95u
xloadrp rp vss cap_cmim w=31.95u l=31.95u
cw_fn fn vss 40f
cw_fp fp vss 40f
cw_rn rn vss 40f
cw_rp rp vss 40f

.control
set num_threads=1
op
let operating = v(fn) - v(fp) + v(rp) - v(rn)
echo "magnitude_dc_v = $&operating"

* follower gains at this input, each side moved by 10 mV
dc vplus 0.17 0.18 0.01
let gain_n = (v(fn)[1] - v(fn)[0])/(v(gn)[1] - v(gn)[0])
echo "gain_n = $&gain_n"
dc vminus -0.18 -0.17 0.01
let gain_p = (v(fp)[1] - v(fp)[0])/(v(gp)[1] - v(gp)[0])
echo "gain_p = $&gain_p"

* magnitude per volt of common mode
ac dec 2 10k 10meg
let common = abs(v(fn) - v(fp) + v(rp) - v(rn))
set common_plot = $curplot

* magnitude per volt of differential input, same operating point
alter vcommon ac=0
alter @vplus[acmag]=0.5
alter @vminus[acmag]=0.5
alter @vminus[acphase]=180
ac dec 2 10k 10meg
let differential = abs(v(fn) - v(fp) + v(rp) - v(rn))
let common = {$common_plot}.common
let frequency_hz = real(frequency)
let cmrr = 20*log10(differential/common)

set wr_singlescale
set wr_vecnames
wrdata cmrr.txt frequency_hz common differential cmrr

let point = 0
while point < length(frequency_hz)
  let hertz = frequency_hz[point]
  let rejection = cmrr[point]
  let per_volt = common[point]
  echo "cmrr_db = $&rejection at $&hertz Hz"
  echo "cm_magnitude_v_per_v = $&per_volt at $&hertz Hz"
  let point = point + 1
end
.endc
.end

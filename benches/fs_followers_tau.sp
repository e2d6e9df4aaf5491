fs_followers follower time constant into CM, 10 mV gate steps

.include cells/fs_iref.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 2

* Bias from the converter's own reference, so the followers run at the corner's current
xiref ibn ibp vcm_tap vcmt vref 0 vdd vss fs_iref

* Gates at the 0.6 V common mode, each behind a swap switch's 1.8 kOhm,
* stepped apart by 10 mV at 10 ns
vgn gn_source 0 pwl(0 0.6 10n 0.6 10.1n 0.61)
rgn gn_source gn 1.8k
vgp gp_source 0 pwl(0 0.6 10n 0.6 10.1n 0.59)
rgp gp_source gp 1.8k
vcm cm_source 0 0.6
rcm cm_source vcm 5k

xdut gn gp vcm fn fp rn rp ibn ibp 0 vdd vss fs_followers

* CM on the main outputs and CX on the replicas
xcmn fn vss cap_cmim w=31.6u l=31.6u
xcmp fp vss cap_cmim w=31.6u l=31.6u
xcxn rn vss cap_cmim w=31.6u l=31.6u
xcxp rp vss cap_cmim w=31.6u l=31.6u

.nodeset v(ibn)=0.25 v(ibp)=0.8
.save v(fn) v(fp) v(ibn) v(ibp) i(vsupply)

.control
set num_threads=1
tran 50p 50n
meas tran supply find i(vsupply) at=9.9n
meas tran fn_start find v(fn) at=9.9n
meas tran fn_end find v(fn) at=49.9n
meas tran fp_start find v(fp) at=9.9n
meas tran fp_end find v(fp) at=49.9n
let fn_mark = fn_start + 0.632*(fn_end - fn_start)
let fp_mark = fp_start + 0.632*(fp_end - fp_start)
meas tran fn_cross when v(fn)=fn_mark rise=1
meas tran fp_cross when v(fp)=fp_mark fall=1
let tau_n = (fn_cross - 10.05n)*1e9
let tau_p = (fp_cross - 10.05n)*1e9
let gain_n = (fn_end - fn_start)/0.01
let gain_p = (fp_start - fp_end)/0.01
let tau = (tau_n + tau_p + abs(tau_n - tau_p))/2
let supply_ua = -1e6*supply
echo "supply_ua = $&supply_ua"
echo "tau_n_ns = $&tau_n"
echo "tau_p_ns = $&tau_p"
echo "gain_n = $&gain_n"
echo "gain_p = $&gain_p"

* With the reference off the followers carry no current and the crossings mean
* nothing, so tau is printed only while the followers draw current.
if supply_ua > 60
  echo "tau_ns = $&tau"
else
  echo "supply current too low, reference not running"
end
.endc
.end

fagus-swap model_front: swap switches and follower pair, DC transfer

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 2

* inputs, 5 kOhm a side, around 0.6 V
vdiff vd 0 dc 0
bplus vinp_source 0 v=0.6+v(vd)/2
bminus vinn_source 0 v=0.6-v(vd)/2
rplus vinp_source vinp 5k
rminus vinn_source vinn 5k

* Routing held straight (SWP low, VINP to the NMOS follower), so a negative VD is a
* magnitude below zero with the routing wrong, as after a late sign change.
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
dc vdiff -0.2 0.85 0.005
let magnitude = v(fn) - v(fp) + v(rp) - v(rn)
set wr_singlescale
set wr_vecnames
wrdata model_front.txt v(vd) v(fn) v(fp) v(rn) v(rp) magnitude

.endc
.end

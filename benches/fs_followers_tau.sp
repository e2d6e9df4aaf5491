fs_followers follower time constant into CM, 10 mV gate steps

vsupply vdd 0 {vdd}
vground vss 0 0

* Bias diodes sized like the reference block's, fed from high-impedance sources
ibiasn vdd ibn 1.7u
rbiasn vdd ibn 100meg
xdiode_n ibn ibn vss vss sg13_lv_nmos w=11u l=1u ng=2
xcap_n ibn vss cap_cmim w=20u l=20u
ibiasp ibp vss 1.7u
rbiasp ibp vss 100meg
xdiode_p ibp ibp vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
xcap_p vdd ibp cap_cmim w=20u l=20u

* Gates at the 0.6 V common mode, each behind a swap switch's 1.8 kOhm,
* stepped apart by 10 mV at 10 ns
vgn gn_source 0 pwl(0 0.6 10n 0.6 10.1n 0.61)
rgn gn_source gn 1.8k
vgp gp_source 0 pwl(0 0.6 10n 0.6 10.1n 0.59)
rgp gp_source gp 1.8k
vcm cm_source 0 0.6
rcm cm_source vcm 5k

xdut gn gp vcm fn fp rn rp ibn ibp vdd vss fs_followers

* CM on the main outputs and CX on the replicas
xcmn fn vss cap_cmim w=31.6u l=31.6u
xcmp fp vss cap_cmim w=31.6u l=31.6u
xcxn rn vss cap_cmim w=31.6u l=31.6u
xcxp rp vss cap_cmim w=31.6u l=31.6u

.nodeset v(ibn)=0.25 v(ibp)=0.8
.save v(fn) v(fp) v(ibn) v(ibp)

.control
set num_threads=1
tran 50p 50n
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
echo "tau_n_ns = $&tau_n"
echo "tau_p_ns = $&tau_p"
echo "gain_n = $&gain_n"
echo "gain_p = $&gain_p"
echo "tau_ns = $&tau"
.endc
.end

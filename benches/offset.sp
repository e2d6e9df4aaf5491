fagus-swap offset: residual pair offset after the level-shift cancellation

.include ../cells/fs_adc.spice
.param vdd=1.2 vref=1.2

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 2

* Zero input in the first frame, +20 mV in the second, both at 0.6 V common mode.
vdiff vd 0 pwl(0 0 200n 0 201n 20m)
bplus vinp_source 0 v=0.6+v(vd)/2
bminus vinn_source 0 v=0.6-v(vd)/2
rplus vinp_source vinp 5k
rminus vinn_source vinn 5k

* frame timing as in the converter, repeated every 13 cycles: cycle 0 at 17.8125 ns,
* TRK from half a cycle before it to the middle of cycle 8, SMP falling at the
* start of cycle 8, and the swap strobes on cycles 0 to 6, with the cycle-7 strobe
* held high through cycle 8 and reset at the start of cycle 9, as fs_sar does.
* The top plates settle within a few ns of TRK falling, so the conversion part of
* each frame is cut short. A whole number of cycles keeps the strobes where they
* fall in the converter.
vtrack trk_source 0 pulse(0 {vdd} 10n 100p 100p 140.525n 203.125n)
rtrack trk_source trk 200
vsample smp_source 0 pulse(0 {vdd} 17.8125n 100p 100p 124.9n 203.125n)
rsample smp_source smp 200
vswapclock cks_source 0 pwl(0 0 17.8125n 0 17.9125n {vdd} 25.625n {vdd} 25.725n 0
+ 33.4375n 0 33.5375n {vdd} 41.25n {vdd} 41.35n 0 49.0625n 0 49.1625n {vdd} 56.875n {vdd} 56.975n 0
+ 64.6875n 0 64.7875n {vdd} 72.5n {vdd} 72.6n 0 80.3125n 0 80.4125n {vdd} 88.125n {vdd} 88.225n 0
+ 95.9375n 0 96.0375n {vdd} 103.75n {vdd} 103.85n 0
+ 111.5625n 0 111.6625n {vdd} 119.375n {vdd} 119.475n 0
+ 127.1875n 0 127.2875n {vdd} 158.4375n {vdd} 158.5375n 0
+ 220.9375n 0 221.0375n {vdd} 228.75n {vdd} 228.85n 0
+ 236.5625n 0 236.6625n {vdd} 244.375n {vdd} 244.475n 0
+ 252.1875n 0 252.2875n {vdd} 260n {vdd} 260.1n 0
+ 267.8125n 0 267.9125n {vdd} 275.625n {vdd} 275.725n 0
+ 283.4375n 0 283.5375n {vdd} 291.25n {vdd} 291.35n 0
+ 299.0625n 0 299.1625n {vdd} 306.875n {vdd} 306.975n 0
+ 314.6875n 0 314.7875n {vdd} 322.5n {vdd} 322.6n 0
+ 330.3125n 0 330.4125n {vdd} 361.5625n {vdd} 361.6625n 0)
rswapclock cks_source cks 200
vmainclock ckc 0 0
vshort short 0 0
vpd pd 0 0

* DAC held at code 60, near the zero-input balance
vlow dac_low 0 0
vhigh dac_high 0 {vdd}
rd9 dac_low dac9 200
rd8 dac_low dac8 200
rd7 dac_low dac7 200
rd6 dac_high dac6 200
rd5 dac_high dac5 200
rd4 dac_high dac4 200
rd3 dac_high dac3 200
rd2 dac_low dac2 200
rd1 dac_low dac1 200
rd0 dac_low dac0 200

* The divider taps find their operating point more reliably from their nominal values.
.nodeset v(vcm)=0.6 v(xadc.vcmt)=0.7 v(xadc.cms)=0.6
* Both comparator latches start from a definite state, since a balanced
* latch can stop the operating point under mismatch. They are held with .ic,
* as in the dc bench, and so are the top plates and the half-unit midpoints,
* which float on leakage before TRK first rises: with nodesets alone, sample 6
* of 30 at the typical corner found no operating point, by gmin stepping,
* source stepping or the transient fallback.
.ic v(cmp)=0 v(xadc.cmpb)={vdd} v(xadc.swpb)=0 v(swp)={vdd}
.ic v(xadc.topp)={vref*7/12} v(xadc.topn)={vref*7/12} v(xadc.xcdac.mid0)={vref*7/12} v(xadc.xcdac.midgp)={vref*7/12}

xadc vinp vinn vref trk smp cks ckc short pd dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 swp cmp vcm vdd vss fs_adc

* KLU finds the operating point of every mismatch sample, where the default
* solver's gmin and source stepping failed on one of the thirty. At the default
* relative tolerance the first ten samples' residuals move by 0.05 mV typically
* (0.23 mV at most) and their sigma by 2%, at half the CPU time.
.options klu reltol=1e-3

.save v(xadc.topp) v(xadc.topn)
.control
tran 0.2n 402n
meas tran zero_plus find v(xadc.topp) at=198n
meas tran zero_minus find v(xadc.topn) at=198n
meas tran step_plus find v(xadc.topp) at=401.1n
meas tran step_minus find v(xadc.topn) at=401.1n
let top_zero_mv = (zero_plus - zero_minus) * 1000
let top_step_mv = (step_plus - step_minus) * 1000
let step_mv = 20
print top_zero_mv top_step_mv step_mv
.endc
.end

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

* frame timing: TRK 10..157.8 ns, SMP 17.8..150 ns, repeated every 13 cycles
* The top plates settle within a few ns of TRK falling, so the conversion part of
* each frame is cut short. A whole number of cycles keeps the swap strobes where
* they fall in the converter, because a strobe near the sampling edge kicks the inputs.
vtrack trk_source 0 pulse(0 {vdd} 10n 100p 100p 147.7n 203.125n)
rtrack trk_source trk 200
vsample smp_source 0 pulse(0 {vdd} 17.8n 100p 100p 132.1n 203.125n)
rsample smp_source smp 200
vswapclock cks_source 0 pulse(0 {vdd} 17.8n 100p 100p 7.7125n 15.625n)
rswapclock cks_source cks 200
vmainclock ckc 0 0
vshort short 0 0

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

xadc vinp vinn vref trk smp cks ckc short dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 swp cmp vcm vdd vss fs_adc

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

fagus-swap cdac: code 0, span, largest-step settling and top-plate common mode

.param vdd=1.2 vref=1.2

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 2

* follower outputs and replicas
* Frame A has zero magnitude (FN - FP + RP - RN = 0), frame B 0.7 V. The change
* happens during frame A's conversion, while the track switches are open.
vrn rn_source 0 0.2
vrp rp_source 0 1.0
vfn fn_source 0 pwl(0 0.2 322.5n 0.2 323.5n 0.55)
vfp fp_source 0 pwl(0 1.0 322.5n 1.0 323.5n 0.65)
rfn fn_source fn 100
rfp fp_source fp 100
rrn rn_source rn 100
rrp rp_source rp 100

* top-plate common mode tap, 7/12 of VREF, with its decoupling
vcmt vcmt_source 0 {7*vref/12}
rcmt vcmt_source vcmt 1k
xcmt vcmt vss cap_cmim w=81.6u l=81.6u


* frame timing, 15.625 ns cycles, frame A cycle 0 at 10 ns, frame B 500 ns later
* TRK starts high, as if the previous frame had just ended.
vtrk trk_source 0 pwl(0 {vdd} 142.8125n {vdd} 142.9125n 0 502.1875n 0 502.2875n {vdd} 642.8125n {vdd} 642.9125n 0)
vsmp smp_source 0 pwl(0 {vdd} 135.0n {vdd} 135.1n 0 510.0n 0 510.1n {vdd} 635.0n {vdd} 635.1n 0)
rtrk trk_source trk 200
rsmp smp_source smp 200

* DAC word by cycle, in both frames: 256 at cycle 0 (the MSB trial), then 128 in
* frame A or 384 in frame B at cycle 11 (the largest SAR steps), 0 at cycle 17,
* 511 at 21, 170 at 25 and 341 at 29.
vdac9 dac9_source 0 pwl(0n 0 10n 0 10.1n {vdd} 181.875n {vdd} 181.975n 0 338.125n 0 338.225n {vdd} 400.625n {vdd} 400.725n 0 463.125n 0 463.225n {vdd} 775.625n {vdd} 775.725n 0 838.125n 0 838.225n {vdd} 900.625n {vdd} 900.725n 0 963.125n 0 963.225n {vdd})
vdac8 dac8_source 0 pwl(0n 0 181.875n 0 181.975n {vdd} 275.625n {vdd} 275.725n 0 338.125n 0 338.225n {vdd} 463.125n {vdd} 463.225n 0 681.875n 0 681.975n {vdd} 775.625n {vdd} 775.725n 0 838.125n 0 838.225n {vdd} 963.125n {vdd} 963.225n 0)
vdac7 dac7_source 0 pwl(0n 0 338.125n 0 338.225n {vdd} 400.625n {vdd} 400.725n 0 463.125n 0 463.225n {vdd} 510n {vdd} 510.1n 0 838.125n 0 838.225n {vdd} 900.625n {vdd} 900.725n 0 963.125n 0 963.225n {vdd})
vdac6 dac6_source 0 pwl(0n 0 338.125n 0 338.225n {vdd} 463.125n {vdd} 463.225n 0 838.125n 0 838.225n {vdd} 963.125n {vdd} 963.225n 0)
vdac5 dac5_source 0 pwl(0n 0 338.125n 0 338.225n {vdd} 400.625n {vdd} 400.725n 0 463.125n 0 463.225n {vdd} 510n {vdd} 510.1n 0 838.125n 0 838.225n {vdd} 900.625n {vdd} 900.725n 0 963.125n 0 963.225n {vdd})
vdac4 dac4_source 0 pwl(0n 0 338.125n 0 338.225n {vdd} 463.125n {vdd} 463.225n 0 838.125n 0 838.225n {vdd} 963.125n {vdd} 963.225n 0)
vdac3 dac3_source 0 pwl(0n 0 338.125n 0 338.225n {vdd} 400.625n {vdd} 400.725n 0 463.125n 0 463.225n {vdd} 510n {vdd} 510.1n 0 838.125n 0 838.225n {vdd} 900.625n {vdd} 900.725n 0 963.125n 0 963.225n {vdd})
vdac2 dac2_source 0 pwl(0n 0 338.125n 0 338.225n {vdd} 463.125n {vdd} 463.225n 0 838.125n 0 838.225n {vdd} 963.125n {vdd} 963.225n 0)
vdac1 dac1_source 0 pwl(0n 0 338.125n 0 338.225n {vdd} 400.625n {vdd} 400.725n 0 463.125n 0 463.225n {vdd} 510n {vdd} 510.1n 0 838.125n 0 838.225n {vdd} 900.625n {vdd} 900.725n 0 963.125n 0 963.225n {vdd})
vdac0 dac0_source 0 pwl(0n 0)
rdac9 dac9_source dac9 200
rdac8 dac8_source dac8 200
rdac7 dac7_source dac7 200
rdac6 dac6_source dac6 200
rdac5 dac5_source dac5 200
rdac4 dac4_source dac4 200
rdac3 dac3_source dac3 200
rdac2 dac2_source dac2 200
rdac1 dac1_source dac1 200
rdac0 dac0_source dac0 200

xdut fn fp rn rp vcmt vref topp topn trk smp dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vdd vss fs_cdac

* main comparator on the top plates, strobed on the even cycles 10 to 28 of both
* frames as in the converter, so each reading 0.5 ns before a strobe carries the
* last strobe's kick
vckc ckc_source 0 pwl(0 0 166.25n 0 166.35n {vdd} 174.0625n {vdd} 174.1625n 0 197.5n 0 197.6n {vdd}
+ 205.3125n {vdd} 205.4125n 0 228.75n 0 228.85n {vdd} 236.5625n {vdd} 236.6625n 0 260n 0 260.1n
+ {vdd} 267.8125n {vdd} 267.9125n 0 291.25n 0 291.35n {vdd} 299.0625n {vdd} 299.1625n 0 322.5n 0
+ 322.6n {vdd} 330.3125n {vdd} 330.4125n 0 353.75n 0 353.85n {vdd} 361.5625n {vdd} 361.6625n 0 385n
+ 0 385.1n {vdd} 392.8125n {vdd} 392.9125n 0 416.25n 0 416.35n {vdd} 424.0625n {vdd} 424.1625n 0
+ 447.5n 0 447.6n {vdd} 455.3125n {vdd} 455.4125n 0 666.25n 0 666.35n {vdd} 674.0625n {vdd}
+ 674.1625n 0 697.5n 0 697.6n {vdd} 705.3125n {vdd} 705.4125n 0 728.75n 0 728.85n {vdd} 736.5625n
+ {vdd} 736.6625n 0 760n 0 760.1n {vdd} 767.8125n {vdd} 767.9125n 0 791.25n 0 791.35n {vdd}
+ 799.0625n {vdd} 799.1625n 0 822.5n 0 822.6n {vdd} 830.3125n {vdd} 830.4125n 0 853.75n 0 853.85n
+ {vdd} 861.5625n {vdd} 861.6625n 0 885n 0 885.1n {vdd} 892.8125n {vdd} 892.9125n 0 916.25n 0
+ 916.35n {vdd} 924.0625n {vdd} 924.1625n 0 947.5n 0 947.6n {vdd} 955.3125n {vdd} 955.4125n 0)
rckc ckc_source ckc 200
xmain topp topn ckc cmp cmpb vdd vss fs_strongarm
.nodeset v(cmp)=0 v(cmpb)={vdd}

.tran 0.2n 1002.0875n 0 1n
.save v(topp) v(topn)

.control
run
let vdiff = v(topp) - v(topn)
let vcm = (v(topp) + v(topn)) / 2

* frame A, each code 0.5 ns before it changes, and 15 ns after the step at cycle 11
meas tran a_step find vdiff at=196.875n
meas tran a_128 find vdiff at=275.125n
meas tran a_0 find vdiff at=337.625n
meas tran a_511 find vdiff at=400.125n
meas tran cm_170 find vcm at=462.625n
meas tran cm_341 find vcm at=501.6875n

* frame B
meas tran b_step find vdiff at=696.875n
meas tran b_384 find vdiff at=775.125n
meas tran b_0 find vdiff at=837.625n
meas tran b_511 find vdiff at=900.125n

* referred to the follower outputs through the gain measured between the frames
let magnitude_b = 0.7
let gain0 = (a_0 - b_0) / magnitude_b
let gain511 = (a_511 - b_511) / magnitude_b
let code0_mv = 1000 * a_0 / gain0
let span_mv = 1000 * a_511 / gain511 - code0_mv
let lsb_mv = span_mv / 511

* settling residue of the larger step, in top-plate LSB
let lsb_top = (a_511 - a_0) / 511
let residue_a = abs(a_step - a_128) / abs(lsb_top)
let residue_b = abs(b_step - b_384) / abs(lsb_top)
let dac_settle_lsb = residue_a
if residue_b > residue_a
  let dac_settle_lsb = residue_b
end

let cm_top_low_v = cm_170
let cm_top_high_v = cm_341
print code0_mv span_mv lsb_mv dac_settle_lsb cm_top_low_v cm_top_high_v
.endc
.end

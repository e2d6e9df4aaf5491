fagus-swap settle: follower settling into the CDAC after full-scale steps and late swap flips

.param vdd=1.2 vref=1.2

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 2
vshort short 0 0

* Both main comparators load the top plates and stay in reset, as in the
* converter until the first strobe, so the sampled values carry no kickback.
vmainclock ckc 0 0

* Two identical front ends, A and B, run the same frames in step. Frames 1, 3, 5 and 7
* are measured (fs_up, fs_down, flip_pos, flip_neg) and the frame before each sets it up.
* B's input reaches the final value of each measured frame one frame early, and its
* setup frame ends on the code that this input gives, so B's sample is the settled value.
* A's full-scale steps come as the track window opens, with the bottom plates on the
* rails of code 0 (fs_up) or 511 (fs_down). In A's flip frames the input crosses zero
* 1 ns after the cycle-6 strobe and is 83 mV at the cycle-7 strobe, then holds. The swap
* comparators have the converter's swap sizes, and the cycle-7 strobe holds through cycle 8.

* inputs, 5 kOhm a side
vinpa vinpa_source 0 pwl(0n 0.2 502.1875n 0.2 502.2875n 1 1502.1875n 1 1502.2875n 0.2 2002.1875n 0.2 2002.2875n 0.5585 2590.125n 0.5585 2619.375n 0.6415 3002.1875n 0.6415 3002.2875n 0.6415 3590.125n 0.6415 3619.375n 0.5585)
vinna vinna_source 0 pwl(0n 1 502.1875n 1 502.2875n 0.2 1502.1875n 0.2 1502.2875n 1 2002.1875n 1 2002.2875n 0.6415 2590.125n 0.6415 2619.375n 0.5585 3002.1875n 0.5585 3002.2875n 0.5585 3590.125n 0.5585 3619.375n 0.6415)
vinpb vinpb_source 0 pwl(0n 1 1002.1875n 1 1002.2875n 0.2 2002.1875n 0.2 2002.2875n 0.6415 3002.1875n 0.6415 3002.2875n 0.5585)
vinnb vinnb_source 0 pwl(0n 0.2 1002.1875n 0.2 1002.2875n 1 2002.1875n 1 2002.2875n 0.5585 3002.1875n 0.5585 3002.2875n 0.6415)
rinpa vinpa_source vinpa 5k
rinna vinna_source vinna 5k
rinpb vinpb_source vinpb 5k
rinnb vinnb_source vinnb 5k

* frame timing, cycle 0 of frame 0 at 10 ns, 15.625 ns cycles, 500 ns frames
vtrk trk_source 0 pwl(0n {vdd} 142.8125n {vdd} 142.9125n 0 502.1875n 0 502.2875n {vdd} 642.8125n {vdd} 642.9125n 0 1002.1875n 0 1002.2875n {vdd} 1142.8125n {vdd} 1142.9125n 0 1502.1875n 0 1502.2875n {vdd} 1642.8125n {vdd} 1642.9125n 0 2002.1875n 0 2002.2875n {vdd} 2142.8125n {vdd} 2142.9125n 0 2502.1875n 0 2502.2875n {vdd} 2642.8125n {vdd} 2642.9125n 0 3002.1875n 0 3002.2875n {vdd} 3142.8125n {vdd} 3142.9125n 0 3502.1875n 0 3502.2875n {vdd} 3642.8125n {vdd} 3642.9125n 0)
vsmp smp_source 0 pwl(0n {vdd} 135n {vdd} 135.1n 0 510n 0 510.1n {vdd} 635n {vdd} 635.1n 0 1010n 0 1010.1n {vdd} 1135n {vdd} 1135.1n 0 1510n 0 1510.1n {vdd} 1635n {vdd} 1635.1n 0 2010n 0 2010.1n {vdd} 2135n {vdd} 2135.1n 0 2510n 0 2510.1n {vdd} 2635n {vdd} 2635.1n 0 3010n 0 3010.1n {vdd} 3135n {vdd} 3135.1n 0 3510n 0 3510.1n {vdd} 3635n {vdd} 3635.1n 0)
vcks cks_source 0 pwl(0n 0 10n 0 10.1n {vdd} 17.8125n {vdd} 17.9125n 0 25.625n 0 25.725n {vdd} 33.4375n {vdd} 33.5375n 0 41.25n 0 41.35n {vdd} 49.0625n {vdd} 49.1625n 0 56.875n 0 56.975n {vdd} 64.6875n {vdd} 64.7875n 0 72.5n 0 72.6n {vdd} 80.3125n {vdd} 80.4125n 0 88.125n 0 88.225n {vdd} 95.9375n {vdd} 96.0375n 0 103.75n 0 103.85n {vdd} 111.5625n {vdd} 111.6625n 0 119.375n 0 119.475n {vdd} 150.625n {vdd} 150.725n 0 510n 0 510.1n {vdd} 517.8125n {vdd} 517.9125n 0 525.625n 0 525.725n {vdd} 533.4375n {vdd} 533.5375n 0 541.25n 0 541.35n {vdd} 549.0625n {vdd} 549.1625n 0 556.875n 0 556.975n {vdd} 564.6875n {vdd} 564.7875n 0 572.5n 0 572.6n {vdd} 580.3125n {vdd} 580.4125n 0 588.125n 0 588.225n {vdd} 595.9375n {vdd} 596.0375n 0 603.75n 0 603.85n {vdd} 611.5625n {vdd} 611.6625n 0 619.375n 0 619.475n {vdd} 650.625n {vdd} 650.725n 0 1010n 0 1010.1n {vdd} 1017.8125n {vdd} 1017.9125n 0 1025.625n 0 1025.725n {vdd} 1033.4375n {vdd} 1033.5375n 0 1041.25n 0 1041.35n {vdd} 1049.0625n {vdd} 1049.1625n 0 1056.875n 0 1056.975n {vdd} 1064.6875n {vdd} 1064.7875n 0 1072.5n 0 1072.6n {vdd} 1080.3125n {vdd} 1080.4125n 0 1088.125n 0 1088.225n {vdd} 1095.9375n {vdd} 1096.0375n 0 1103.75n 0 1103.85n {vdd} 1111.5625n {vdd} 1111.6625n 0 1119.375n 0 1119.475n {vdd} 1150.625n {vdd} 1150.725n 0 1510n 0 1510.1n {vdd} 1517.8125n {vdd} 1517.9125n 0 1525.625n 0 1525.725n {vdd} 1533.4375n {vdd} 1533.5375n 0 1541.25n 0 1541.35n {vdd} 1549.0625n {vdd} 1549.1625n 0 1556.875n 0 1556.975n {vdd} 1564.6875n {vdd} 1564.7875n 0 1572.5n 0 1572.6n {vdd} 1580.3125n {vdd} 1580.4125n 0 1588.125n 0 1588.225n {vdd} 1595.9375n {vdd} 1596.0375n 0 1603.75n 0 1603.85n {vdd} 1611.5625n {vdd} 1611.6625n 0 1619.375n 0 1619.475n {vdd} 1650.625n {vdd} 1650.725n 0 2010n 0 2010.1n {vdd} 2017.8125n {vdd} 2017.9125n 0 2025.625n 0 2025.725n {vdd} 2033.4375n {vdd} 2033.5375n 0 2041.25n 0 2041.35n {vdd} 2049.0625n {vdd} 2049.1625n 0 2056.875n 0 2056.975n {vdd} 2064.6875n {vdd} 2064.7875n 0 2072.5n 0 2072.6n {vdd} 2080.3125n {vdd} 2080.4125n 0 2088.125n 0 2088.225n {vdd} 2095.9375n {vdd} 2096.0375n 0 2103.75n 0 2103.85n {vdd} 2111.5625n {vdd} 2111.6625n 0 2119.375n 0 2119.475n {vdd} 2150.625n {vdd} 2150.725n 0 2510n 0 2510.1n {vdd} 2517.8125n {vdd} 2517.9125n 0 2525.625n 0 2525.725n {vdd} 2533.4375n {vdd} 2533.5375n 0 2541.25n 0 2541.35n {vdd} 2549.0625n {vdd} 2549.1625n 0 2556.875n 0 2556.975n {vdd} 2564.6875n {vdd} 2564.7875n 0 2572.5n 0 2572.6n {vdd} 2580.3125n {vdd} 2580.4125n 0 2588.125n 0 2588.225n {vdd} 2595.9375n {vdd} 2596.0375n 0 2603.75n 0 2603.85n {vdd} 2611.5625n {vdd} 2611.6625n 0 2619.375n 0 2619.475n {vdd} 2650.625n {vdd} 2650.725n 0 3010n 0 3010.1n {vdd} 3017.8125n {vdd} 3017.9125n 0 3025.625n 0 3025.725n {vdd} 3033.4375n {vdd} 3033.5375n 0 3041.25n 0 3041.35n {vdd} 3049.0625n {vdd} 3049.1625n 0 3056.875n 0 3056.975n {vdd} 3064.6875n {vdd} 3064.7875n 0 3072.5n 0 3072.6n {vdd} 3080.3125n {vdd} 3080.4125n 0 3088.125n 0 3088.225n {vdd} 3095.9375n {vdd} 3096.0375n 0 3103.75n 0 3103.85n {vdd} 3111.5625n {vdd} 3111.6625n 0 3119.375n 0 3119.475n {vdd} 3150.625n {vdd} 3150.725n 0 3510n 0 3510.1n {vdd} 3517.8125n {vdd} 3517.9125n 0 3525.625n 0 3525.725n {vdd} 3533.4375n {vdd} 3533.5375n 0 3541.25n 0 3541.35n {vdd} 3549.0625n {vdd} 3549.1625n 0 3556.875n 0 3556.975n {vdd} 3564.6875n {vdd} 3564.7875n 0 3572.5n 0 3572.6n {vdd} 3580.3125n {vdd} 3580.4125n 0 3588.125n 0 3588.225n {vdd} 3595.9375n {vdd} 3596.0375n 0 3603.75n 0 3603.85n {vdd} 3611.5625n {vdd} 3611.6625n 0 3619.375n 0 3619.475n {vdd} 3650.625n {vdd} 3650.725n 0)
rtrk trk_source trk 200
rsmp smp_source smp 200
rcks cks_source cks 200

* DAC words: 256 from cycle 0 and 320 from cycle 11 of the measured frames. The setup
* frames end from cycle 29 on code 0, 511, 104 and 104 in A and 491, 491, 104 and 104 in B.
vdac9a dac9a_source 0 pwl(0n 0 10n 0 10.1n {vdd} 463.125n {vdd} 463.225n 0 510n 0 510.1n {vdd} 2463.125n {vdd} 2463.225n 0 2510n 0 2510.1n {vdd} 3463.125n {vdd} 3463.225n 0 3510n 0 3510.1n {vdd})
vdac8a dac8a_source 0 pwl(0n 0 1463.125n 0 1463.225n {vdd} 1510n {vdd} 1510.1n 0)
vdac7a dac7a_source 0 pwl(0n 0 681.875n 0 681.975n {vdd} 1010n {vdd} 1010.1n 0 1463.125n 0 1463.225n {vdd} 1510n {vdd} 1510.1n 0 1681.875n 0 1681.975n {vdd} 2010n {vdd} 2010.1n 0 2463.125n 0 2463.225n {vdd} 2510n {vdd} 2510.1n 0 2681.875n 0 2681.975n {vdd} 3010n {vdd} 3010.1n 0 3463.125n 0 3463.225n {vdd} 3510n {vdd} 3510.1n 0 3681.875n 0 3681.975n {vdd})
vdac6a dac6a_source 0 pwl(0n 0 1463.125n 0 1463.225n {vdd} 1510n {vdd} 1510.1n 0 2463.125n 0 2463.225n {vdd} 2510n {vdd} 2510.1n 0 3463.125n 0 3463.225n {vdd} 3510n {vdd} 3510.1n 0)
vdac5a dac5a_source 0 pwl(0n 0 1463.125n 0 1463.225n {vdd} 1510n {vdd} 1510.1n 0)
vdac4a dac4a_source 0 pwl(0n 0 1463.125n 0 1463.225n {vdd} 1510n {vdd} 1510.1n 0 2463.125n 0 2463.225n {vdd} 2510n {vdd} 2510.1n 0 3463.125n 0 3463.225n {vdd} 3510n {vdd} 3510.1n 0)
vdac3a dac3a_source 0 pwl(0n 0 1463.125n 0 1463.225n {vdd} 1510n {vdd} 1510.1n 0)
vdac2a dac2a_source 0 pwl(0n 0 1463.125n 0 1463.225n {vdd} 1510n {vdd} 1510.1n 0)
vdac1a dac1a_source 0 pwl(0n 0 1463.125n 0 1463.225n {vdd} 1510n {vdd} 1510.1n 0)
vdac0a dac0a_source 0 pwl(0n 0)
vdac9b dac9b_source 0 pwl(0n 0 10n 0 10.1n {vdd} 2463.125n {vdd} 2463.225n 0 2510n 0 2510.1n {vdd} 3463.125n {vdd} 3463.225n 0 3510n 0 3510.1n {vdd})
vdac8b dac8b_source 0 pwl(0n 0 463.125n 0 463.225n {vdd} 510n {vdd} 510.1n 0 1463.125n 0 1463.225n {vdd} 1510n {vdd} 1510.1n 0)
vdac7b dac7b_source 0 pwl(0n 0 463.125n 0 463.225n {vdd} 510n {vdd} 510.1n 0 681.875n 0 681.975n {vdd} 1010n {vdd} 1010.1n 0 1463.125n 0 1463.225n {vdd} 1510n {vdd} 1510.1n 0 1681.875n 0 1681.975n {vdd} 2010n {vdd} 2010.1n 0 2463.125n 0 2463.225n {vdd} 2510n {vdd} 2510.1n 0 2681.875n 0 2681.975n {vdd} 3010n {vdd} 3010.1n 0 3463.125n 0 3463.225n {vdd} 3510n {vdd} 3510.1n 0 3681.875n 0 3681.975n {vdd})
vdac6b dac6b_source 0 pwl(0n 0 463.125n 0 463.225n {vdd} 510n {vdd} 510.1n 0 1463.125n 0 1463.225n {vdd} 1510n {vdd} 1510.1n 0 2463.125n 0 2463.225n {vdd} 2510n {vdd} 2510.1n 0 3463.125n 0 3463.225n {vdd} 3510n {vdd} 3510.1n 0)
vdac5b dac5b_source 0 pwl(0n 0)
vdac4b dac4b_source 0 pwl(0n 0 463.125n 0 463.225n {vdd} 510n {vdd} 510.1n 0 1463.125n 0 1463.225n {vdd} 1510n {vdd} 1510.1n 0 2463.125n 0 2463.225n {vdd} 2510n {vdd} 2510.1n 0 3463.125n 0 3463.225n {vdd} 3510n {vdd} 3510.1n 0)
vdac3b dac3b_source 0 pwl(0n 0)
vdac2b dac2b_source 0 pwl(0n 0 463.125n 0 463.225n {vdd} 510n {vdd} 510.1n 0 1463.125n 0 1463.225n {vdd} 1510n {vdd} 1510.1n 0)
vdac1b dac1b_source 0 pwl(0n 0 463.125n 0 463.225n {vdd} 510n {vdd} 510.1n 0 1463.125n 0 1463.225n {vdd} 1510n {vdd} 1510.1n 0)
vdac0b dac0b_source 0 pwl(0n 0)
rdac9a dac9a_source dac9a 200
rdac8a dac8a_source dac8a 200
rdac7a dac7a_source dac7a 200
rdac6a dac6a_source dac6a 200
rdac5a dac5a_source dac5a 200
rdac4a dac4a_source dac4a 200
rdac3a dac3a_source dac3a 200
rdac2a dac2a_source dac2a 200
rdac1a dac1a_source dac1a 200
rdac0a dac0a_source dac0a 200
rdac9b dac9b_source dac9b 200
rdac8b dac8b_source dac8b 200
rdac7b dac7b_source dac7b 200
rdac6b dac6b_source dac6b 200
rdac5b dac5b_source dac5b 200
rdac4b dac4b_source dac4b 200
rdac3b dac3b_source dac3b 200
rdac2b dac2b_source dac2b 200
rdac1b dac1b_source dac1b 200
rdac0b dac0b_source dac0b 200

* case front end
xirefa ibna ibpa vcma vcmta vref 0 vdd vss fs_iref
xswapisoa vinpa vinna cks sinpa sinna vdd vss fs_swapiso
xswapcmpa sinpa sinna cks swpba swpa vdd vss fs_strongarm
+ w_in=32u l_in=0.4u ng_in=16 w_tail=1u l_tail=1u w_cap=3u
xcmsensea vinpa vinna cmsa vss fs_cmsense
xswapa vinpa vinna cmsa gna gpa swpa trk short vdd vss fs_swap
xfollowa gna gpa cmsa fna fpa rna rpa ibna ibpa 0 vdd vss fs_followers
xcdaca fna fpa rna rpa vcmta vref toppa topna trk smp dac9a dac8a dac7a dac6a dac5a dac4a dac3a dac2a dac1a dac0a vdd vss fs_cdac
xmaina toppa topna ckc cmpa cmpna vdd vss fs_strongarm
* estimated wire loads
cw_fna fna vss 40f
cw_fpa fpa vss 40f
cw_rna rna vss 40f
cw_rpa rpa vss 40f
cw_toppa toppa vss 15f
cw_topna topna vss 15f
cw_vcmta vcmta vss 30f
cw_sinpa sinpa vss 5f
cw_sinna sinna vss 5f

* reference front end
xirefb ibnb ibpb vcmb vcmtb vref 0 vdd vss fs_iref
xswapisob vinpb vinnb cks sinpb sinnb vdd vss fs_swapiso
xswapcmpb sinpb sinnb cks swpbb swpb vdd vss fs_strongarm
+ w_in=32u l_in=0.4u ng_in=16 w_tail=1u l_tail=1u w_cap=3u
xcmsenseb vinpb vinnb cmsb vss fs_cmsense
xswapb vinpb vinnb cmsb gnb gpb swpb trk short vdd vss fs_swap
xfollowb gnb gpb cmsb fnb fpb rnb rpb ibnb ibpb 0 vdd vss fs_followers
xcdacb fnb fpb rnb rpb vcmtb vref toppb topnb trk smp dac9b dac8b dac7b dac6b dac5b dac4b dac3b dac2b dac1b dac0b vdd vss fs_cdac
xmainb toppb topnb ckc cmpb cmpnb vdd vss fs_strongarm
* estimated wire loads
cw_fnb fnb vss 40f
cw_fpb fpb vss 40f
cw_rnb rnb vss 40f
cw_rpb rpb vss 40f
cw_toppb toppb vss 15f
cw_topnb topnb vss 15f
cw_vcmtb vcmtb vss 30f
cw_sinpb sinpb vss 5f
cw_sinnb sinnb vss 5f

* The divider taps find their operating point more reliably from their nominal values.
.nodeset v(vcma)=0.6 v(vcmb)=0.6 v(vcmta)=0.7 v(vcmtb)=0.7 v(cmsa)=0.6 v(cmsb)=0.6
* The main comparators' output latches start from a definite state, since a
* balanced latch can stop the operating point.
.ic v(cmpa)=0 v(cmpna)={vdd} v(cmpb)=0 v(cmpnb)={vdd}

.csparam vref_value={vref}

.options klu
.tran 0.2n 3728.75n 0 1n
.save v(toppa) v(topna) v(toppb) v(topnb)

.control
run
let da = v(toppa) - v(topna)
let db = v(toppb) - v(topnb)

* both copies at the first strobe of each measured frame, and B again after adding 64 units
meas tran a_fs_up find da at=666.25n
meas tran b_fs_up find db at=666.25n
meas tran b_fs_up_320 find db at=713.125n
meas tran a_fs_down find da at=1666.25n
meas tran b_fs_down find db at=1666.25n
meas tran b_fs_down_320 find db at=1713.125n
meas tran a_flip_pos find da at=2666.25n
meas tran b_flip_pos find db at=2666.25n
meas tran b_flip_pos_320 find db at=2713.125n
meas tran a_flip_neg find da at=3666.25n
meas tran b_flip_neg find db at=3666.25n
meas tran b_flip_neg_320 find db at=3713.125n

* The top-plate LSB is VREF Cu / CT and the follower-output LSB is VREF Cu / CM, with
* CM = 720 Cu by construction, so an error in top-plate LSB times lsb_out_mv is the
* error at the follower outputs. A positive error is a sample above the settled one.
let lsb_out_mv = 1000 * vref_value / 720
print lsb_out_mv
let lsb_top = (b_fs_up_320 - b_fs_up) / 64
let err_fs_up_mv = -(a_fs_up - b_fs_up) / lsb_top * lsb_out_mv
print err_fs_up_mv
let lsb_top = (b_fs_down_320 - b_fs_down) / 64
let err_fs_down_mv = -(a_fs_down - b_fs_down) / lsb_top * lsb_out_mv
print err_fs_down_mv
let lsb_top = (b_flip_pos_320 - b_flip_pos) / 64
let err_flip_pos_mv = -(a_flip_pos - b_flip_pos) / lsb_top * lsb_out_mv
print err_flip_pos_mv
let lsb_top = (b_flip_neg_320 - b_flip_neg) / 64
let err_flip_neg_mv = -(a_flip_neg - b_flip_neg) / lsb_top * lsb_out_mv
print err_flip_neg_mv
.endc
.end

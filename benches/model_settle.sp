fagus-swap model_settle: sampled magnitude at four DC inputs, a full-scale step and a late swap flip

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ngspice's default tolerance, as in the dc bench
.options reltol=1e-3

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 2
vshort short 0 0
vmainclock ckc 0 0

* Short frames of 12 cycles: eight of tracking with the swap strobes as in the
* converter, then four with the DAC on the code that the input gives, so the next
* frame starts from those rails. The full-scale step (+0.8 V to -0.8 V) follows.
* In the last frame the input crosses zero 1 ns after the cycle-6 strobe and is
* 83 mV at the cycle-7 strobe, then holds, and the frame tracks 150 ns longer,
* which gives the settled value.
vdiff vd 0 pwl(0 0.05 166.25n 0.05 167.25n 0.35 353.75n 0.35 354.75n 0.7 541.25n 0.7 542.25n 0.8 728.75n 0.8 729.75n -0.8 916.25n -0.8 917.25n -0.2 1007.009n -0.2 1056.875n 0.083)

bplus vinp_source 0 v=0.6+v(vd)/2
bminus vinn_source 0 v=0.6-v(vd)/2
rplus vinp_source vinp 5k
rminus vinn_source vinn 5k

* frame timing, cycle 0 of frame 0 at 10 ns, 15.625 ns cycles
vtrk trk_source 0 pwl(0 {vdd} 142.8125n {vdd} 142.9125n 0 189.6875n 0 189.7875n {vdd} 330.3125n {vdd} 330.4125n 0 377.1875n 0 377.2875n {vdd} 517.8125n {vdd} 517.9125n 0 564.6875n 0 564.7875n {vdd} 705.3125n {vdd} 705.4125n 0 752.1875n 0 752.2875n {vdd} 892.8125n {vdd} 892.9125n 0 939.6875n 0 939.7875n {vdd} 1230.3125n {vdd} 1230.4125n 0)

vsmp smp_source 0 pwl(0 {vdd} 135n {vdd} 135.1n 0 197.5n 0 197.6n {vdd} 322.5n {vdd} 322.6n 0 385n 0 385.1n {vdd} 510n {vdd} 510.1n 0 572.5n 0 572.6n {vdd} 697.5n {vdd} 697.6n 0 760n 0 760.1n {vdd} 885n {vdd} 885.1n 0 947.5n 0 947.6n {vdd} 1222.5n {vdd} 1222.6n 0)

vcks cks_source 0 pwl(0 0 10n 0 10.1n {vdd} 17.8125n {vdd} 17.9125n 0 25.625n 0 25.725n {vdd} 33.4375n {vdd} 33.5375n 0 41.25n 0 41.35n {vdd} 49.0625n {vdd} 49.1625n 0 56.875n 0 56.975n {vdd} 64.6875n {vdd} 64.7875n 0 72.5n 0 72.6n {vdd} 80.3125n {vdd} 80.4125n 0 88.125n 0 88.225n {vdd} 95.9375n {vdd} 96.0375n 0 103.75n 0 103.85n {vdd} 111.5625n {vdd} 111.6625n 0 119.375n 0 119.475n {vdd} 150.625n {vdd} 150.725n 0 197.5n 0 197.6n {vdd} 205.3125n {vdd} 205.4125n 0 213.125n 0 213.225n {vdd} 220.9375n {vdd} 221.0375n 0 228.75n 0 228.85n {vdd} 236.5625n {vdd} 236.6625n 0 244.375n 0 244.475n {vdd} 252.1875n {vdd} 252.2875n 0 260n 0 260.1n {vdd} 267.8125n {vdd} 267.9125n 0 275.625n 0 275.725n {vdd} 283.4375n {vdd} 283.5375n 0 291.25n 0 291.35n {vdd} 299.0625n {vdd} 299.1625n 0 306.875n 0 306.975n {vdd} 338.125n {vdd} 338.225n 0 385n 0 385.1n {vdd} 392.8125n {vdd} 392.9125n 0 400.625n 0 400.725n {vdd} 408.4375n {vdd} 408.5375n 0 416.25n 0 416.35n {vdd} 424.0625n {vdd} 424.1625n 0 431.875n 0 431.975n {vdd} 439.6875n {vdd} 439.7875n 0 447.5n 0 447.6n {vdd} 455.3125n {vdd} 455.4125n 0 463.125n 0 463.225n {vdd} 470.9375n {vdd} 471.0375n 0 478.75n 0 478.85n {vdd} 486.5625n {vdd} 486.6625n 0 494.375n 0 494.475n {vdd} 525.625n {vdd} 525.725n 0 572.5n 0 572.6n {vdd} 580.3125n {vdd} 580.4125n 0 588.125n 0 588.225n {vdd} 595.9375n {vdd} 596.0375n 0 603.75n 0 603.85n {vdd} 611.5625n {vdd} 611.6625n 0 619.375n 0 619.475n {vdd} 627.1875n {vdd} 627.2875n 0 635n 0 635.1n {vdd} 642.8125n {vdd} 642.9125n 0 650.625n 0 650.725n {vdd} 658.4375n {vdd} 658.5375n 0 666.25n 0 666.35n {vdd} 674.0625n {vdd} 674.1625n 0 681.875n 0 681.975n {vdd} 713.125n {vdd} 713.225n 0 760n 0 760.1n {vdd} 767.8125n {vdd} 767.9125n 0 775.625n 0 775.725n {vdd} 783.4375n {vdd} 783.5375n 0 791.25n 0 791.35n {vdd} 799.0625n {vdd} 799.1625n 0 806.875n 0 806.975n {vdd} 814.6875n {vdd} 814.7875n 0 822.5n 0 822.6n {vdd} 830.3125n {vdd} 830.4125n 0 838.125n 0 838.225n {vdd} 845.9375n {vdd} 846.0375n 0 853.75n 0 853.85n {vdd} 861.5625n {vdd} 861.6625n 0 869.375n 0 869.475n {vdd} 900.625n {vdd} 900.725n 0 947.5n 0 947.6n {vdd} 955.3125n {vdd} 955.4125n 0 963.125n 0 963.225n {vdd} 970.9375n {vdd} 971.0375n 0 978.75n 0 978.85n {vdd} 986.5625n {vdd} 986.6625n 0 994.375n 0 994.475n {vdd} 1002.1875n {vdd} 1002.2875n 0 1010n 0 1010.1n {vdd} 1017.8125n {vdd} 1017.9125n 0 1025.625n 0 1025.725n {vdd} 1033.4375n {vdd} 1033.5375n 0 1041.25n 0 1041.35n {vdd} 1049.0625n {vdd} 1049.1625n 0 1056.875n 0 1056.975n {vdd} 1238.125n {vdd} 1238.225n 0)

rtrk trk_source trk 200
rsmp smp_source smp 200
rcks cks_source cks 200

* DAC words: 0, then the code of each frame's input from its cycle 9
vdac9 dac9_source 0 pwl(0 0 525.625n 0 525.725n {vdd} 1238.125n {vdd} 1238.225n 0)

vdac8 dac8_source 0 pwl(0 0 338.125n 0 338.225n {vdd} 1238.125n {vdd} 1238.225n 0)

vdac7 dac7_source 0 pwl(0 0 150.625n 0 150.725n {vdd} 525.625n {vdd} 525.725n 0 713.125n 0 713.225n {vdd})

vdac6 dac6_source 0 pwl(0 0 338.125n 0 338.225n {vdd})

vdac5 dac5_source 0 pwl(0 0 150.625n 0 150.725n {vdd} 713.125n {vdd} 713.225n 0)

vdac4 dac4_source 0 pwl(0 0 713.125n 0 713.225n {vdd})

vdac3 dac3_source 0 pwl(0 0 150.625n 0 150.725n {vdd} 525.625n {vdd} 525.725n 0)

vdac2 dac2_source 0 pwl(0 0 150.625n 0 150.725n {vdd} 713.125n {vdd} 713.225n 0)

vdac1 dac1_source 0 pwl(0 0 338.125n 0 338.225n {vdd} 1238.125n {vdd} 1238.225n 0)

vdac0 dac0_source 0 pwl(0 0 150.625n 0 150.725n {vdd} 713.125n {vdd} 713.225n 0)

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

* front end and CDAC
xiref ibn ibp vcm vcmt vref 0 vdd vss fs_iref
xswapiso vinp vinn cks sinp sinn vdd vss fs_swapiso
xswapcmp sinp sinn cks swpb swp vdd vss fs_strongarm
+ w_in=32u l_in=0.4u ng_in=16 w_tail=1u l_tail=1u w_cap=3u
xcmsense vinp vinn cms vss fs_cmsense
xswap vinp vinn cms gn gp swp trk short vdd vss fs_swap
xfollow gn gp cms fn fp rn rp ibn ibp 0 vdd vss fs_followers
xcdac fn fp rn rp vcmt vref topp topn trk smp dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vdd vss fs_cdac
.nodeset v(vcm)=0.6 v(vcmt)=0.7 v(cms)=0.6 v(swpb)={vdd} v(swp)=0

* main comparator, held in reset as in the converter until the first strobe
xmain topp topn ckc cmp cmpn vdd vss fs_strongarm
.ic v(cmp)=0 v(cmpn)={vdd}

* wire estimates
cw_fn fn vss 40f
cw_fp fp vss 40f
cw_rn rn vss 40f
cw_rp rp vss 40f
cw_topp topp vss 15f
cw_topn topn vss 15f
cw_vcmt vcmt vss 30f
cw_sinp sinp vss 5f
cw_sinn sinn vss 5f
cw_swp swp vss 10f
cw_cks cks vss 10f
cw_trk trk vss 30f
cw_smp smp vss 20f

.control
set num_threads=1
save vd fn fp rn rp swp
tran 0.1n 1285n 0 1n
let magnitude = v(fn) - v(fp) + v(rp) - v(rn)
set wr_singlescale
set wr_vecnames
wrdata model_settle.txt v(vd) v(swp) magnitude
.endc
.end

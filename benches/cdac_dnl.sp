fagus-swap cdac_dnl: binary CDAC steps at the major transitions of the magnitude search

.param vdd=1.2 vref=1.2

* supplies, reference through its source impedance
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 2

* follower outputs and replicas, through about a follower's output resistance
* Each frame's magnitude FN - FP + RP - RN puts the top plates' balance point
* near the codes it reads (about codes 10, 80 and 250), as in a conversion. Each
* change comes during the conversion before, while the track switches are open.
vrn rn_source 0 0.2
vrp rp_source 0 1.0
vfn fn_source 0 pwl(0 0.157 460n 0.157 461n 0.217 960n 0.217 961n 0.3635)
vfp fp_source 0 pwl(0 1.043 460n 1.043 461n 0.983 960n 0.983 961n 0.8365)
rfn fn_source fn 500
rfp fp_source fp 500
rrn rn_source rn 500
rrp rp_source rp 500
cw_fn fn vss 40f
cw_fp fp vss 40f
cw_rn rn vss 40f
cw_rp rp vss 40f

* VCMT from its own tap
xiref ibn ibp vcm vcmt vref 0 vdd vss fs_iref
.nodeset v(vcm)=0.6 v(vcmt)=0.7

* frame timing as in the converter, cycle 0 of frame 0 at 10 ns, 15.625 ns cycles
vtrk trk_source 0 pwl(0 {vdd} 142.8125n {vdd} 142.9125n 0 502.1875n 0 502.2875n {vdd} 642.8125n {vdd} 642.9125n 0
+ 1002.1875n 0 1002.2875n {vdd} 1142.8125n {vdd} 1142.9125n 0)
vsmp smp_source 0 pwl(0 {vdd} 135n {vdd} 135.1n 0 510n 0 510.1n {vdd} 635n {vdd} 635.1n 0
+ 1010n 0 1010.1n {vdd} 1135n {vdd} 1135.1n 0)
rtrk trk_source trk 200
rsmp smp_source smp 200

* magnitude codes, ten a frame, each set on an odd cycle and read on the next even one
* DAC bit k+1 carries code bit k, and bit 0 (the half unit) stays low.
* The FN, FP and DAC bit sources are written by scripts/cdac_dnl_pwl.py.
* frame 0: 0 1 2 3 4 7 8 15 16 16
* frame 1: 31 32 63 64 127 128 128 127 64 63
* frame 2: 255 256 0 511 511 0 256 255 255 255
vdac9 dac9_source 0 pwl(0 0 1181.875n 0 1181.975n {vdd} 1213.125n {vdd} 1213.225n 0 1244.375n 0
+ 1244.475n {vdd} 1306.875n {vdd} 1306.975n 0 1338.125n 0 1338.225n {vdd} 1369.375n {vdd} 1369.475n
+ 0)

vdac8 dac8_source 0 pwl(0 0 806.875n 0 806.975n {vdd} 869.375n {vdd} 869.475n 0 1025.625n 0
+ 1025.725n {vdd} 1181.875n {vdd} 1181.975n 0 1244.375n 0 1244.475n {vdd} 1306.875n {vdd} 1306.975n
+ 0 1369.375n 0 1369.475n {vdd})

vdac7 dac7_source 0 pwl(0 0 744.375n 0 744.475n {vdd} 806.875n {vdd} 806.975n 0 869.375n 0 869.475n
+ {vdd} 931.875n {vdd} 931.975n 0 1025.625n 0 1025.725n {vdd} 1181.875n {vdd} 1181.975n 0 1244.375n
+ 0 1244.475n {vdd} 1306.875n {vdd} 1306.975n 0 1369.375n 0 1369.475n {vdd})

vdac6 dac6_source 0 pwl(0 0 681.875n 0 681.975n {vdd} 744.375n {vdd} 744.475n 0 775.625n 0 775.725n
+ {vdd} 806.875n {vdd} 806.975n 0 869.375n 0 869.475n {vdd} 900.625n {vdd} 900.725n 0 931.875n 0
+ 931.975n {vdd} 1181.875n {vdd} 1181.975n 0 1244.375n 0 1244.475n {vdd} 1306.875n {vdd} 1306.975n 0
+ 1369.375n 0 1369.475n {vdd})

vdac5 dac5_source 0 pwl(0 0 400.625n 0 400.725n {vdd} 681.875n {vdd} 681.975n 0 713.125n 0 713.225n
+ {vdd} 744.375n {vdd} 744.475n 0 775.625n 0 775.725n {vdd} 806.875n {vdd} 806.975n 0 869.375n 0
+ 869.475n {vdd} 900.625n {vdd} 900.725n 0 931.875n 0 931.975n {vdd} 1181.875n {vdd} 1181.975n 0
+ 1244.375n 0 1244.475n {vdd} 1306.875n {vdd} 1306.975n 0 1369.375n 0 1369.475n {vdd})

vdac4 dac4_source 0 pwl(0 0 338.125n 0 338.225n {vdd} 400.625n {vdd} 400.725n 0 525.625n 0 525.725n
+ {vdd} 681.875n {vdd} 681.975n 0 713.125n 0 713.225n {vdd} 744.375n {vdd} 744.475n 0 775.625n 0
+ 775.725n {vdd} 806.875n {vdd} 806.975n 0 869.375n 0 869.475n {vdd} 900.625n {vdd} 900.725n 0
+ 931.875n 0 931.975n {vdd} 1181.875n {vdd} 1181.975n 0 1244.375n 0 1244.475n {vdd} 1306.875n {vdd}
+ 1306.975n 0 1369.375n 0 1369.475n {vdd})

vdac3 dac3_source 0 pwl(0 0 275.625n 0 275.725n {vdd} 338.125n {vdd} 338.225n 0 369.375n 0 369.475n
+ {vdd} 400.625n {vdd} 400.725n 0 525.625n 0 525.725n {vdd} 681.875n {vdd} 681.975n 0 713.125n 0
+ 713.225n {vdd} 744.375n {vdd} 744.475n 0 775.625n 0 775.725n {vdd} 806.875n {vdd} 806.975n 0
+ 869.375n 0 869.475n {vdd} 900.625n {vdd} 900.725n 0 931.875n 0 931.975n {vdd} 1181.875n {vdd}
+ 1181.975n 0 1244.375n 0 1244.475n {vdd} 1306.875n {vdd} 1306.975n 0 1369.375n 0 1369.475n {vdd})

vdac2 dac2_source 0 pwl(0 0 213.125n 0 213.225n {vdd} 275.625n {vdd} 275.725n 0 306.875n 0 306.975n
+ {vdd} 338.125n {vdd} 338.225n 0 369.375n 0 369.475n {vdd} 400.625n {vdd} 400.725n 0 525.625n 0
+ 525.725n {vdd} 681.875n {vdd} 681.975n 0 713.125n 0 713.225n {vdd} 744.375n {vdd} 744.475n 0
+ 775.625n 0 775.725n {vdd} 806.875n {vdd} 806.975n 0 869.375n 0 869.475n {vdd} 900.625n {vdd}
+ 900.725n 0 931.875n 0 931.975n {vdd} 1181.875n {vdd} 1181.975n 0 1244.375n 0 1244.475n {vdd}
+ 1306.875n {vdd} 1306.975n 0 1369.375n 0 1369.475n {vdd})

vdac1 dac1_source 0 pwl(0 0 181.875n 0 181.975n {vdd} 213.125n {vdd} 213.225n 0 244.375n 0 244.475n
+ {vdd} 275.625n {vdd} 275.725n 0 306.875n 0 306.975n {vdd} 338.125n {vdd} 338.225n 0 369.375n 0
+ 369.475n {vdd} 400.625n {vdd} 400.725n 0 525.625n 0 525.725n {vdd} 681.875n {vdd} 681.975n 0
+ 713.125n 0 713.225n {vdd} 744.375n {vdd} 744.475n 0 775.625n 0 775.725n {vdd} 806.875n {vdd}
+ 806.975n 0 869.375n 0 869.475n {vdd} 900.625n {vdd} 900.725n 0 931.875n 0 931.975n {vdd} 1181.875n
+ {vdd} 1181.975n 0 1244.375n 0 1244.475n {vdd} 1306.875n {vdd} 1306.975n 0 1369.375n 0 1369.475n
+ {vdd})

vdac0 dac0_source 0 0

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

* main comparator strobes on the even cycles 10 to 28
vckc ckc_source 0 pwl(0 0 166.25n 0 166.35n {vdd} 174.0625n {vdd} 174.1625n 0 197.5n 0 197.6n {vdd} 205.3125n {vdd} 205.4125n 0 228.75n 0 228.85n {vdd} 236.5625n {vdd} 236.6625n 0 260n 0 260.1n {vdd} 267.8125n {vdd} 267.9125n 0 291.25n 0 291.35n {vdd} 299.0625n {vdd} 299.1625n 0 322.5n 0 322.6n {vdd} 330.3125n {vdd} 330.4125n 0 353.75n 0 353.85n {vdd} 361.5625n {vdd} 361.6625n 0 385n 0 385.1n {vdd} 392.8125n {vdd} 392.9125n 0 416.25n 0 416.35n {vdd} 424.0625n {vdd} 424.1625n 0 447.5n 0 447.6n {vdd} 455.3125n {vdd} 455.4125n 0 666.25n 0 666.35n {vdd} 674.0625n {vdd} 674.1625n 0 697.5n 0 697.6n {vdd} 705.3125n {vdd} 705.4125n 0 728.75n 0 728.85n {vdd} 736.5625n {vdd} 736.6625n 0 760n 0 760.1n {vdd} 767.8125n {vdd} 767.9125n 0 791.25n 0 791.35n {vdd} 799.0625n {vdd} 799.1625n 0 822.5n 0 822.6n {vdd} 830.3125n {vdd} 830.4125n 0 853.75n 0 853.85n {vdd} 861.5625n {vdd} 861.6625n 0 885n 0 885.1n {vdd} 892.8125n {vdd} 892.9125n 0 916.25n 0 916.35n {vdd} 924.0625n {vdd} 924.1625n 0 947.5n 0 947.6n {vdd} 955.3125n {vdd} 955.4125n 0 1166.25n 0 1166.35n {vdd} 1174.0625n {vdd} 1174.1625n 0 1197.5n 0 1197.6n {vdd} 1205.3125n {vdd} 1205.4125n 0 1228.75n 0 1228.85n {vdd} 1236.5625n {vdd} 1236.6625n 0 1260n 0 1260.1n {vdd} 1267.8125n {vdd} 1267.9125n 0 1291.25n 0 1291.35n {vdd} 1299.0625n {vdd} 1299.1625n 0 1322.5n 0 1322.6n {vdd} 1330.3125n {vdd} 1330.4125n 0 1353.75n 0 1353.85n {vdd} 1361.5625n {vdd} 1361.6625n 0 1385n 0 1385.1n {vdd} 1392.8125n {vdd} 1392.9125n 0 1416.25n 0 1416.35n {vdd} 1424.0625n {vdd} 1424.1625n 0 1447.5n 0 1447.6n {vdd} 1455.3125n {vdd} 1455.4125n 0)

rckc ckc_source ckc 200

xcdac fn fp rn rp vcmt vref topp topn trk smp dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vdd vss fs_cdac
xmain topp topn ckc cmp cmpb vdd vss fs_strongarm
.nodeset v(cmp)=0 v(cmpb)={vdd}
cw_topp topp vss 15f
cw_topn topn vss 15f
cw_vcmt vcmt vss 30f
cw_cmp cmp vss 5f
cw_ckc ckc vss 10f

.control
set num_threads=1
save topp topn cmp
tran 0.1n 1460n 0 1n
set wr_singlescale
set wr_vecnames
wrdata cdac_dnl.txt v(topp) v(topn) v(cmp)
.endc
.end

fagus-swap kick: sampled excess from the swap comparator's strobes, two front ends at DC levels

.param vdd=1.2 vref=1.2

* ngspice's default tolerance, as in the model's block decks
.options reltol=1e-3 klu

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreferencea vref_source vrefa 2
rreferenceb vref_source vrefb 2
vshort short 0 0
vclear ckc_source 0 0

* Two identical front ends, A and B, from the same source, each through its own
* 5 kOhm a side. A's swap comparator is strobed as in the converter (cycles 0 to 6,
* then cycle 7 held through cycle 8), and B's only at cycle 0, so A less B at the
* sampling edge (cycle 8) is the excess that the later strobes leave. Frames are
* 10 cycles: eight of tracking, the DAC on the level's code as TRK falls, the next
* level from cycle 9 and tracking again from cycle 9.5.
* levels (V): 0.1 0.2 0.3 0.45 0.55 0.6 0.65 0.725 0.78 -0.6
vdiff vd 0 pwl(0n 0.1 150.625n 0.1 151.625n 0.2 306.875n 0.2 307.875n 0.3 463.125n 0.3 464.125n 0.45
+ 619.375n 0.45 620.375n 0.55 775.625n 0.55 776.625n 0.6 931.875n 0.6 932.875n 0.65 1088.125n 0.65
+ 1089.125n 0.725 1244.375n 0.725 1245.375n 0.78 1400.625n 0.78 1401.625n -0.6)
bplus vinp_source 0 v=0.6+v(vd)/2
bminus vinn_source 0 v=0.6-v(vd)/2
rplusa vinp_source vinpa 5k
rminusa vinn_source vinna 5k
rplusb vinp_source vinpb 5k
rminusb vinn_source vinnb 5k

* frame timing, cycle 0 of frame 0 at 10 ns, 15.625 ns cycles
vtrk trk_source 0 pwl(0n {vdd} 142.8125n {vdd} 142.9125n 0 158.4375n 0 158.5375n {vdd} 299.0625n
+ {vdd} 299.1625n 0 314.6875n 0 314.7875n {vdd} 455.3125n {vdd} 455.4125n 0 470.9375n 0 471.0375n
+ {vdd} 611.5625n {vdd} 611.6625n 0 627.1875n 0 627.2875n {vdd} 767.8125n {vdd} 767.9125n 0
+ 783.4375n 0 783.5375n {vdd} 924.0625n {vdd} 924.1625n 0 939.6875n 0 939.7875n {vdd} 1080.3125n
+ {vdd} 1080.4125n 0 1095.9375n 0 1096.0375n {vdd} 1236.5625n {vdd} 1236.6625n 0 1252.1875n 0
+ 1252.2875n {vdd} 1392.8125n {vdd} 1392.9125n 0 1408.4375n 0 1408.5375n {vdd} 1549.0625n {vdd}
+ 1549.1625n 0)

vsmp smp_source 0 pwl(0n {vdd} 135n {vdd} 135.1n 0 166.25n 0 166.35n {vdd} 291.25n {vdd} 291.35n 0
+ 322.5n 0 322.6n {vdd} 447.5n {vdd} 447.6n 0 478.75n 0 478.85n {vdd} 603.75n {vdd} 603.85n 0 635n 0
+ 635.1n {vdd} 760n {vdd} 760.1n 0 791.25n 0 791.35n {vdd} 916.25n {vdd} 916.35n 0 947.5n 0 947.6n
+ {vdd} 1072.5n {vdd} 1072.6n 0 1103.75n 0 1103.85n {vdd} 1228.75n {vdd} 1228.85n 0 1260n 0 1260.1n
+ {vdd} 1385n {vdd} 1385.1n 0 1416.25n 0 1416.35n {vdd} 1541.25n {vdd} 1541.35n 0)

vcksa cksa_source 0 pwl(0n 0 10n 0 10.1n {vdd} 17.8125n {vdd} 17.9125n 0 25.625n 0 25.725n {vdd}
+ 33.4375n {vdd} 33.5375n 0 41.25n 0 41.35n {vdd} 49.0625n {vdd} 49.1625n 0 56.875n 0 56.975n {vdd}
+ 64.6875n {vdd} 64.7875n 0 72.5n 0 72.6n {vdd} 80.3125n {vdd} 80.4125n 0 88.125n 0 88.225n {vdd}
+ 95.9375n {vdd} 96.0375n 0 103.75n 0 103.85n {vdd} 111.5625n {vdd} 111.6625n 0 119.375n 0 119.475n
+ {vdd} 150.625n {vdd} 150.725n 0 166.25n 0 166.35n {vdd} 174.0625n {vdd} 174.1625n 0 181.875n 0
+ 181.975n {vdd} 189.6875n {vdd} 189.7875n 0 197.5n 0 197.6n {vdd} 205.3125n {vdd} 205.4125n 0
+ 213.125n 0 213.225n {vdd} 220.9375n {vdd} 221.0375n 0 228.75n 0 228.85n {vdd} 236.5625n {vdd}
+ 236.6625n 0 244.375n 0 244.475n {vdd} 252.1875n {vdd} 252.2875n 0 260n 0 260.1n {vdd} 267.8125n
+ {vdd} 267.9125n 0 275.625n 0 275.725n {vdd} 306.875n {vdd} 306.975n 0 322.5n 0 322.6n {vdd}
+ 330.3125n {vdd} 330.4125n 0 338.125n 0 338.225n {vdd} 345.9375n {vdd} 346.0375n 0 353.75n 0
+ 353.85n {vdd} 361.5625n {vdd} 361.6625n 0 369.375n 0 369.475n {vdd} 377.1875n {vdd} 377.2875n 0
+ 385n 0 385.1n {vdd} 392.8125n {vdd} 392.9125n 0 400.625n 0 400.725n {vdd} 408.4375n {vdd}
+ 408.5375n 0 416.25n 0 416.35n {vdd} 424.0625n {vdd} 424.1625n 0 431.875n 0 431.975n {vdd} 463.125n
+ {vdd} 463.225n 0 478.75n 0 478.85n {vdd} 486.5625n {vdd} 486.6625n 0 494.375n 0 494.475n {vdd}
+ 502.1875n {vdd} 502.2875n 0 510n 0 510.1n {vdd} 517.8125n {vdd} 517.9125n 0 525.625n 0 525.725n
+ {vdd} 533.4375n {vdd} 533.5375n 0 541.25n 0 541.35n {vdd} 549.0625n {vdd} 549.1625n 0 556.875n 0
+ 556.975n {vdd} 564.6875n {vdd} 564.7875n 0 572.5n 0 572.6n {vdd} 580.3125n {vdd} 580.4125n 0
+ 588.125n 0 588.225n {vdd} 619.375n {vdd} 619.475n 0 635n 0 635.1n {vdd} 642.8125n {vdd} 642.9125n
+ 0 650.625n 0 650.725n {vdd} 658.4375n {vdd} 658.5375n 0 666.25n 0 666.35n {vdd} 674.0625n {vdd}
+ 674.1625n 0 681.875n 0 681.975n {vdd} 689.6875n {vdd} 689.7875n 0 697.5n 0 697.6n {vdd} 705.3125n
+ {vdd} 705.4125n 0 713.125n 0 713.225n {vdd} 720.9375n {vdd} 721.0375n 0 728.75n 0 728.85n {vdd}
+ 736.5625n {vdd} 736.6625n 0 744.375n 0 744.475n {vdd} 775.625n {vdd} 775.725n 0 791.25n 0 791.35n
+ {vdd} 799.0625n {vdd} 799.1625n 0 806.875n 0 806.975n {vdd} 814.6875n {vdd} 814.7875n 0 822.5n 0
+ 822.6n {vdd} 830.3125n {vdd} 830.4125n 0 838.125n 0 838.225n {vdd} 845.9375n {vdd} 846.0375n 0
+ 853.75n 0 853.85n {vdd} 861.5625n {vdd} 861.6625n 0 869.375n 0 869.475n {vdd} 877.1875n {vdd}
+ 877.2875n 0 885n 0 885.1n {vdd} 892.8125n {vdd} 892.9125n 0 900.625n 0 900.725n {vdd} 931.875n
+ {vdd} 931.975n 0 947.5n 0 947.6n {vdd} 955.3125n {vdd} 955.4125n 0 963.125n 0 963.225n {vdd}
+ 970.9375n {vdd} 971.0375n 0 978.75n 0 978.85n {vdd} 986.5625n {vdd} 986.6625n 0 994.375n 0
+ 994.475n {vdd} 1002.1875n {vdd} 1002.2875n 0 1010n 0 1010.1n {vdd} 1017.8125n {vdd} 1017.9125n 0
+ 1025.625n 0 1025.725n {vdd} 1033.4375n {vdd} 1033.5375n 0 1041.25n 0 1041.35n {vdd} 1049.0625n
+ {vdd} 1049.1625n 0 1056.875n 0 1056.975n {vdd} 1088.125n {vdd} 1088.225n 0 1103.75n 0 1103.85n
+ {vdd} 1111.5625n {vdd} 1111.6625n 0 1119.375n 0 1119.475n {vdd} 1127.1875n {vdd} 1127.2875n 0
+ 1135n 0 1135.1n {vdd} 1142.8125n {vdd} 1142.9125n 0 1150.625n 0 1150.725n {vdd} 1158.4375n {vdd}
+ 1158.5375n 0 1166.25n 0 1166.35n {vdd} 1174.0625n {vdd} 1174.1625n 0 1181.875n 0 1181.975n {vdd}
+ 1189.6875n {vdd} 1189.7875n 0 1197.5n 0 1197.6n {vdd} 1205.3125n {vdd} 1205.4125n 0 1213.125n 0
+ 1213.225n {vdd} 1244.375n {vdd} 1244.475n 0 1260n 0 1260.1n {vdd} 1267.8125n {vdd} 1267.9125n 0
+ 1275.625n 0 1275.725n {vdd} 1283.4375n {vdd} 1283.5375n 0 1291.25n 0 1291.35n {vdd} 1299.0625n
+ {vdd} 1299.1625n 0 1306.875n 0 1306.975n {vdd} 1314.6875n {vdd} 1314.7875n 0 1322.5n 0 1322.6n
+ {vdd} 1330.3125n {vdd} 1330.4125n 0 1338.125n 0 1338.225n {vdd} 1345.9375n {vdd} 1346.0375n 0
+ 1353.75n 0 1353.85n {vdd} 1361.5625n {vdd} 1361.6625n 0 1369.375n 0 1369.475n {vdd} 1400.625n
+ {vdd} 1400.725n 0 1416.25n 0 1416.35n {vdd} 1424.0625n {vdd} 1424.1625n 0 1431.875n 0 1431.975n
+ {vdd} 1439.6875n {vdd} 1439.7875n 0 1447.5n 0 1447.6n {vdd} 1455.3125n {vdd} 1455.4125n 0
+ 1463.125n 0 1463.225n {vdd} 1470.9375n {vdd} 1471.0375n 0 1478.75n 0 1478.85n {vdd} 1486.5625n
+ {vdd} 1486.6625n 0 1494.375n 0 1494.475n {vdd} 1502.1875n {vdd} 1502.2875n 0 1510n 0 1510.1n {vdd}
+ 1517.8125n {vdd} 1517.9125n 0 1525.625n 0 1525.725n {vdd} 1556.875n {vdd} 1556.975n 0)

vcksb cksb_source 0 pwl(0n 0 10n 0 10.1n {vdd} 17.8125n {vdd} 17.9125n 0 166.25n 0 166.35n {vdd}
+ 174.0625n {vdd} 174.1625n 0 322.5n 0 322.6n {vdd} 330.3125n {vdd} 330.4125n 0 478.75n 0 478.85n
+ {vdd} 486.5625n {vdd} 486.6625n 0 635n 0 635.1n {vdd} 642.8125n {vdd} 642.9125n 0 791.25n 0
+ 791.35n {vdd} 799.0625n {vdd} 799.1625n 0 947.5n 0 947.6n {vdd} 955.3125n {vdd} 955.4125n 0
+ 1103.75n 0 1103.85n {vdd} 1111.5625n {vdd} 1111.6625n 0 1260n 0 1260.1n {vdd} 1267.8125n {vdd}
+ 1267.9125n 0 1416.25n 0 1416.35n {vdd} 1424.0625n {vdd} 1424.1625n 0)

rtrka trk_source trka 200
rsmpa smp_source smpa 200
rtrkb trk_source trkb 200
rsmpb smp_source smpb 200
rcksa cksa_source cksa 200
rcksb cksb_source cksb 200

* DAC words
vdac9 dac9_source 0 pwl(0n 0 611.5625n 0 611.6625n {vdd})
vdac8 dac8_source 0 pwl(0n 0 299.0625n 0 299.1625n {vdd} 611.5625n {vdd} 611.6625n 0 924.0625n 0
+ 924.1625n {vdd})
vdac7 dac7_source 0 pwl(0n 0 142.8125n 0 142.9125n {vdd} 299.0625n {vdd} 299.1625n 0 455.3125n 0
+ 455.4125n {vdd} 611.5625n {vdd} 611.6625n 0 767.8125n 0 767.9125n {vdd} 924.0625n {vdd} 924.1625n
+ 0 1236.5625n 0 1236.6625n {vdd} 1549.0625n {vdd} 1549.1625n 0)
vdac6 dac6_source 0 pwl(0n 0 142.8125n 0 142.9125n {vdd} 455.3125n {vdd} 455.4125n 0 611.5625n 0
+ 611.6625n {vdd} 924.0625n {vdd} 924.1625n 0 1392.8125n 0 1392.9125n {vdd} 1549.0625n {vdd}
+ 1549.1625n 0)
vdac5 dac5_source 0 pwl(0n 0 142.8125n 0 142.9125n {vdd} 299.0625n {vdd} 299.1625n 0 455.3125n 0
+ 455.4125n {vdd} 611.5625n {vdd} 611.6625n 0 1080.3125n 0 1080.4125n {vdd} 1236.5625n {vdd}
+ 1236.6625n 0)
vdac4 dac4_source 0 pwl(0n 0 455.3125n 0 455.4125n {vdd} 767.8125n {vdd} 767.9125n 0 1080.3125n 0
+ 1080.4125n {vdd} 1236.5625n {vdd} 1236.6625n 0)
vdac3 dac3_source 0 pwl(0n 0 299.0625n 0 299.1625n {vdd} 924.0625n {vdd} 924.1625n 0)
vdac2 dac2_source 0 pwl(0n 0 299.0625n 0 299.1625n {vdd} 455.3125n {vdd} 455.4125n 0 611.5625n 0
+ 611.6625n {vdd} 767.8125n {vdd} 767.9125n 0 1080.3125n 0 1080.4125n {vdd} 1392.8125n {vdd}
+ 1392.9125n 0)
vdac1 dac1_source 0 pwl(0n 0 142.8125n 0 142.9125n {vdd} 611.5625n {vdd} 611.6625n 0 767.8125n 0
+ 767.9125n {vdd} 924.0625n {vdd} 924.1625n 0 1080.3125n 0 1080.4125n {vdd} 1549.0625n {vdd}
+ 1549.1625n 0)
vdac0 dac0_source 0 pwl(0n 0 142.8125n 0 142.9125n {vdd} 767.8125n {vdd} 767.9125n 0 1236.5625n 0
+ 1236.6625n {vdd} 1392.8125n {vdd} 1392.9125n 0)
rdac9a dac9_source dac9a 200
rdac9b dac9_source dac9b 200
rdac8a dac8_source dac8a 200
rdac8b dac8_source dac8b 200
rdac7a dac7_source dac7a 200
rdac7b dac7_source dac7b 200
rdac6a dac6_source dac6a 200
rdac6b dac6_source dac6b 200
rdac5a dac5_source dac5a 200
rdac5b dac5_source dac5b 200
rdac4a dac4_source dac4a 200
rdac4b dac4_source dac4b 200
rdac3a dac3_source dac3a 200
rdac3b dac3_source dac3b 200
rdac2a dac2_source dac2a 200
rdac2b dac2_source dac2b 200
rdac1a dac1_source dac1a 200
rdac1b dac1_source dac1b 200
rdac0a dac0_source dac0a 200
rdac0b dac0_source dac0b 200

* front end A
xirefa ibna ibpa vcma vcmta vrefa 0 vdd vss fs_iref
xcmsensea vinpa vinna cmsa vss fs_cmsense
xswapisoa vinpa vinna cksa sinpa sinna vdd vss fs_swapiso
xswapcmpa sinpa sinna cksa swpba swpa vdd vss fs_strongarm
+ w_in=32u l_in=0.4u ng_in=16 w_tail=1u l_tail=1u w_cap=3u
xswapa vinpa vinna cmsa gna gpa swpa trka short vdd vss fs_swap
xfollowa gna gpa cmsa fna fpa rna rpa ibna ibpa 0 vdd vss fs_followers
xcdaca fna fpa rna rpa vcmta vrefa toppa topna trka smpa dac9a dac8a dac7a dac6a dac5a dac4a dac3a dac2a dac1a dac0a vdd vss fs_cdac
rckca ckc_source ckca 200
xmaina toppa topna ckca cmpa cmpba vdd vss fs_strongarm
cw_fna fna vss 40f
cw_fpa fpa vss 40f
cw_rna rna vss 40f
cw_rpa rpa vss 40f
cw_toppa toppa vss 15f
cw_topna topna vss 15f
cw_vcma vcma vss 20f
cw_cmsa cmsa vss 20f
cw_vcmta vcmta vss 30f
cw_swpa swpa vss 10f
cw_cmpa cmpa vss 5f
cw_cksa cksa vss 10f
cw_trka trka vss 30f
cw_smpa smpa vss 20f
cw_sinpa sinpa vss 5f
cw_sinna sinna vss 5f
* The input switch controls start from their idle state, which the operating
* point at slow and cold did not find alone.
.nodeset v(xswapisoa.dly1)={vdd} v(xswapisoa.dly2)=0 v(xswapisoa.dly3)={vdd} v(xswapisoa.late)=0 v(xswapisoa.pass)={vdd} v(xswapisoa.passb)=0
.nodeset v(vcma)=0.6 v(vcmta)=0.7 v(cmsa)=0.6 v(swpba)={vdd} v(swpa)=0 v(cmpa)=0 v(cmpba)={vdd}

* front end B
xirefb ibnb ibpb vcmb vcmtb vrefb 0 vdd vss fs_iref
xcmsenseb vinpb vinnb cmsb vss fs_cmsense
xswapisob vinpb vinnb cksb sinpb sinnb vdd vss fs_swapiso
xswapcmpb sinpb sinnb cksb swpbb swpb vdd vss fs_strongarm
+ w_in=32u l_in=0.4u ng_in=16 w_tail=1u l_tail=1u w_cap=3u
xswapb vinpb vinnb cmsb gnb gpb swpb trkb short vdd vss fs_swap
xfollowb gnb gpb cmsb fnb fpb rnb rpb ibnb ibpb 0 vdd vss fs_followers
xcdacb fnb fpb rnb rpb vcmtb vrefb toppb topnb trkb smpb dac9b dac8b dac7b dac6b dac5b dac4b dac3b dac2b dac1b dac0b vdd vss fs_cdac
rckcb ckc_source ckcb 200
xmainb toppb topnb ckcb cmpb cmpbb vdd vss fs_strongarm
cw_fnb fnb vss 40f
cw_fpb fpb vss 40f
cw_rnb rnb vss 40f
cw_rpb rpb vss 40f
cw_toppb toppb vss 15f
cw_topnb topnb vss 15f
cw_vcmb vcmb vss 20f
cw_cmsb cmsb vss 20f
cw_vcmtb vcmtb vss 30f
cw_swpb swpb vss 10f
cw_cmpb cmpb vss 5f
cw_cksb cksb vss 10f
cw_trkb trkb vss 30f
cw_smpb smpb vss 20f
cw_sinpb sinpb vss 5f
cw_sinnb sinnb vss 5f
.nodeset v(xswapisob.dly1)={vdd} v(xswapisob.dly2)=0 v(xswapisob.dly3)={vdd} v(xswapisob.late)=0 v(xswapisob.pass)={vdd} v(xswapisob.passb)=0
.nodeset v(vcmb)=0.6 v(vcmtb)=0.7 v(cmsb)=0.6 v(swpbb)={vdd} v(swpb)=0 v(cmpb)=0 v(cmpbb)={vdd}

.control
set num_threads=1
save vd smpa fna fpa rna rpa fnb fpb rnb rpb vinpa vinna vinpb vinnb
tran 0.1n 1543.25n 0 1n
let magnitude_a = v(fna) - v(fpa) + v(rpa) - v(rna)
let magnitude_b = v(fnb) - v(fpb) + v(rpb) - v(rnb)
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(vd) v(smpa) magnitude_a magnitude_b v(vinpa) v(vinna) v(vinpb) v(vinnb)
.endc
.end

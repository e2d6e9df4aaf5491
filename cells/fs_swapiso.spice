* fs_swapiso: swap comparator gates cut off from the inputs once each decision is made
.subckt fs_swapiso VINP VINN CKS INP INN VDD VSS

* strobe delay
* Long, narrow inverters set the delay from CKS rising to the switches opening,
* about 3 ns at every corner. It must outlast the swap decision (2.3 ns for 5 mV
* at slow and cold), and it is kept short because whatever the strobe draws from
* the inputs before the switches open must die out by the sampling edge.
xdly1p dly1 CKS VDD VDD sg13_lv_pmos w=0.3u l=1.4u ng=1 $ 1.4u long for about 0.7 ns a stage, PMOS twice as wide
xdly1n dly1 CKS VSS VSS sg13_lv_nmos w=0.15u l=1.4u ng=1 $ minimum width, the least load on CKS
xdly2p dly2 dly1 VDD VDD sg13_lv_pmos w=0.3u l=1.4u ng=1
xdly2n dly2 dly1 VSS VSS sg13_lv_nmos w=0.15u l=1.4u ng=1
xdly3p dly3 dly2 VDD VDD sg13_lv_pmos w=0.3u l=1.4u ng=1
xdly3n dly3 dly2 VSS VSS sg13_lv_nmos w=0.15u l=1.4u ng=1
xdly4p late dly3 VDD VDD sg13_lv_pmos w=0.3u l=1.4u ng=1
xdly4n late dly3 VSS VSS sg13_lv_nmos w=0.15u l=1.4u ng=1

* open while CKS and its delayed copy are both high, so the switches close as
* soon as the strobe falls
xnandp1 pass CKS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ about 0.1 ns into the two NMOS switch gates
xnandp2 pass late VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xnandn1 pass CKS nand1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ doubled for the stack
xnandn2 nand1 late VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xinvp passb pass VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ the same for the two PMOS switch gates
xinvn passb pass VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* series switches
* Equal NMOS and PMOS widths, so their channel charges at opening largely cancel
* near 0.6 V. 3u each gives about 10 kOhm at 0.6 V, 1.14 V and 0 C, where the
* comparator gates then follow the inputs with a time constant near 0.4 ns.
xsw1n VINP pass INP VSS sg13_lv_nmos w=3u l=0.13u ng=1
xsw1p VINP passb INP VDD sg13_lv_pmos w=3u l=0.13u ng=1
xsw2n VINN pass INN VSS sg13_lv_nmos w=3u l=0.13u ng=1
xsw2p VINN passb INN VDD sg13_lv_pmos w=3u l=0.13u ng=1
.ends fs_swapiso

* Swap switches with break-before-make drivers
.subckt fs_swap VINP VINN VCM GN GP SWP TRK SHORT VDD VSS

* input inverters
* SWP's inverter is twice the minimum, because swapb starts the slowest path of a
* flip (SWP falling to the straight routing's gates).
xinvshp shortb SHORT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xinvshn shortb SHORT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xinvswp swapb SWP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xinvswn swapb SWP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* routing hold, high unless tracking with the ties open (small NAND3)
xholdp1 hold TRK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xholdp2 hold shortb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xholdp3 hold tieb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xholdn1 hold TRK hold1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xholdn2 hold1 shortb hold2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xholdn3 hold2 tieb VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1

* straight routing request, NOR of SWP, hold and the crossed enable
* Each NOR takes the other routing's last driver output, so one set of gates
* is fully open before the other starts to close. The 1.8u PMOS stacks keep
* the rising edge near the falling one. The SWP and swapb pull-downs are 0.6u to
* shorten the path from SWP to the new routing's gates. Wider gate drivers did not
* shorten it.
xstrp1 str1 SWP VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
xstrp2 str2 hold str1 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
xstrp3 str cross str2 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
xstrn1 str SWP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xstrn2 str hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xstrn3 str cross VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* crossed routing request
xcrsp1 crs1 swapb VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
xcrsp2 crs2 hold crs1 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
xcrsp3 crs straight crs2 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
xcrsn1 crs swapb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xcrsn2 crs hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcrsn3 crs straight VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* tie request
xtiep1 tie1 shortb VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
xtiep2 tie2 straight tie1 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
xtiep3 tier cross tie2 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
xtien1 tier shortb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xtien2 tier straight VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xtien3 tier cross VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* gate drivers, PMOS gate first on the way off, each driving two 16u gates
xdsp1 straightb str VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
xdsn1 straightb str VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xdsp2 straight straightb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xdsn2 straight straightb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xdcp1 crossb crs VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
xdcn1 crossb crs VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xdcp2 cross crossb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xdcn2 cross crossb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xdtp1 tieb tier VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xdtn1 tieb tier VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xdtp2 tie tieb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xdtn2 tie tieb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* routing gates
* Both halves are 16u because at 0.6 V, 1.14 V and 0 C neither device is much
* above threshold, and the pair then gives about 1.8 kOhm.
xstrnn VINP straight GN VSS sg13_lv_nmos w=16u l=0.13u ng=4
xstrnp VINP straightb GN VDD sg13_lv_pmos w=16u l=0.13u ng=4
xstrpn VINN straight GP VSS sg13_lv_nmos w=16u l=0.13u ng=4
xstrpp VINN straightb GP VDD sg13_lv_pmos w=16u l=0.13u ng=4
xcrsnn VINN cross GN VSS sg13_lv_nmos w=16u l=0.13u ng=4
xcrsnp VINN crossb GN VDD sg13_lv_pmos w=16u l=0.13u ng=4
xcrspn VINP cross GP VSS sg13_lv_nmos w=16u l=0.13u ng=4
xcrspp VINP crossb GP VDD sg13_lv_pmos w=16u l=0.13u ng=4

* ties to VCM, small because they have a whole frame to settle
xtienn VCM tie GN VSS sg13_lv_nmos w=4u l=0.13u ng=1
xtienp VCM tieb GN VDD sg13_lv_pmos w=4u l=0.13u ng=1
xtiepn VCM tie GP VSS sg13_lv_nmos w=4u l=0.13u ng=1
xtiepp VCM tieb GP VDD sg13_lv_pmos w=4u l=0.13u ng=1
.ends fs_swap

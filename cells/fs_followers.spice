* fs_followers: main and replica class-A source followers
.subckt fs_followers GN GP VCM FN FP RN RP IBN IBP PD VDD VSS

* NMOS follower, 8 main and 4 replica units, in isolated p-wells
* Body on source (FN, RN) in the kit's isolated p-well, so there is no body effect
* and gN comes within about 0.02 of gP. The n-well ring and buried n-layer around
* each well sit on VDD, which leaves the well junction between FN or RN and VDD.
* W 24u L 0.2u: weak inversion for gm at 50u, and 38 um2 per main device for about
* 1.1 mV main-to-replica sigma. Without body effect VGS falls by about 30 mV, so the
* sizes stay. A longer L lowers VGS a little more but adds gate charge.
xmn1 dn GN FN FN sg13_lv_nmos w=24u l=0.2u ng=6
xmn2 dn GN FN FN sg13_lv_nmos w=24u l=0.2u ng=6
xmn3 dn GN FN FN sg13_lv_nmos w=24u l=0.2u ng=6
xmn4 dn GN FN FN sg13_lv_nmos w=24u l=0.2u ng=6
xmn5 dn GN FN FN sg13_lv_nmos w=24u l=0.2u ng=6
xmn6 dn GN FN FN sg13_lv_nmos w=24u l=0.2u ng=6
xmn7 dn GN FN FN sg13_lv_nmos w=24u l=0.2u ng=6
xmn8 dn GN FN FN sg13_lv_nmos w=24u l=0.2u ng=6
xrn1 dn VCM RN RN sg13_lv_nmos w=24u l=0.2u ng=6
xrn2 dn VCM RN RN sg13_lv_nmos w=24u l=0.2u ng=6
xrn3 dn VCM RN RN sg13_lv_nmos w=24u l=0.2u ng=6
xrn4 dn VCM RN RN sg13_lv_nmos w=24u l=0.2u ng=6

* NMOS sinks, 8 main and 4 replica units
* W 40u L 1u: deep weak inversion holds vdss near its 0.1 V floor
xsn1 FN IBN VSS VSS sg13_lv_nmos w=40u l=1u ng=8
xsn2 FN IBN VSS VSS sg13_lv_nmos w=40u l=1u ng=8
xsn3 FN IBN VSS VSS sg13_lv_nmos w=40u l=1u ng=8
xsn4 FN IBN VSS VSS sg13_lv_nmos w=40u l=1u ng=8
xsn5 FN IBN VSS VSS sg13_lv_nmos w=40u l=1u ng=8
xsn6 FN IBN VSS VSS sg13_lv_nmos w=40u l=1u ng=8
xsn7 FN IBN VSS VSS sg13_lv_nmos w=40u l=1u ng=8
xsn8 FN IBN VSS VSS sg13_lv_nmos w=40u l=1u ng=8
xtn1 RN IBN VSS VSS sg13_lv_nmos w=40u l=1u ng=8
xtn2 RN IBN VSS VSS sg13_lv_nmos w=40u l=1u ng=8
xtn3 RN IBN VSS VSS sg13_lv_nmos w=40u l=1u ng=8
xtn4 RN IBN VSS VSS sg13_lv_nmos w=40u l=1u ng=8

* PMOS follower, well on source, 8 main and 4 replica units
* W 40u L 0.13u: minimum L for the least gate charge per W/L. A wider device lowers
* VSG at slow and cold, but its gate charge, fed through the source and switch
* resistance, makes the output ring after a swap flip. We hold 320u per main device
* and accept VSG + vdss near 0.52 V at slow and cold.
xmp1 dp GP FP FP sg13_lv_pmos w=40u l=0.13u ng=8
xmp2 dp GP FP FP sg13_lv_pmos w=40u l=0.13u ng=8
xmp3 dp GP FP FP sg13_lv_pmos w=40u l=0.13u ng=8
xmp4 dp GP FP FP sg13_lv_pmos w=40u l=0.13u ng=8
xmp5 dp GP FP FP sg13_lv_pmos w=40u l=0.13u ng=8
xmp6 dp GP FP FP sg13_lv_pmos w=40u l=0.13u ng=8
xmp7 dp GP FP FP sg13_lv_pmos w=40u l=0.13u ng=8
xmp8 dp GP FP FP sg13_lv_pmos w=40u l=0.13u ng=8
xrp1 dp VCM RP RP sg13_lv_pmos w=40u l=0.13u ng=8
xrp2 dp VCM RP RP sg13_lv_pmos w=40u l=0.13u ng=8
xrp3 dp VCM RP RP sg13_lv_pmos w=40u l=0.13u ng=8
xrp4 dp VCM RP RP sg13_lv_pmos w=40u l=0.13u ng=8

* PMOS sources, 8 main and 4 replica units
* W 60u L 0.5u: deep weak inversion for vdss near 0.1 V
xsp1 FP IBP VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12
xsp2 FP IBP VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12
xsp3 FP IBP VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12
xsp4 FP IBP VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12
xsp5 FP IBP VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12
xsp6 FP IBP VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12
xsp7 FP IBP VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12
xsp8 FP IBP VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12
xtp1 RP IBP VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12
xtp2 RP IBP VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12
xtp3 RP IBP VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12
xtp4 RP IBP VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12

* Power-down switches on the follower drains
* In power-down the reference turns the sinks and sources off, but at fast and hot
* their leakage at VGS = 0 still flows through followers that the inputs hold on.
* The header and footer open both drain paths, so only their own leakage is left.
* The header's L of 0.26u leaks less than half as much per W/L as 0.13u does, and
* the drop across either switch adds to the flip settling error at slow and cold.
xhdr dn PD VDD VDD sg13_lv_pmos w=80u l=0.26u ng=16 $ 3 mV at slow and cold, 0.04 uA off at fast and hot
xpdbp pdb PD VDD VDD sg13_lv_pmos w=0.6u l=0.26u ng=1 $ the footer gate is its only load, under 1 nA off
xpdbn pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xftr dp pdb VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ 2 mV at slow and cold, 0.05 uA off at fast and hot
.ends fs_followers

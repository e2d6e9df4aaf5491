* fs_iref: constant-gm bias with start-up, VCM and VCMT taps
.subckt fs_iref IBN IBP VCM VCMT VREF PD VDD VSS

* PMOS beta multiplier
* Weak inversion, so n Ut ln(4) / R sets the current. The PMOS pair sits on top
* because its weak-inversion DIBL is far smaller than the NMOS one.
xm1 P1 P1 VDD VDD sg13_lv_pmos w=50u l=0.5u ng=10 $ W/L 100 keeps 1.7u deep in weak inversion
xm2a VC P1 DEG VDD sg13_lv_pmos w=50u l=0.5u ng=10
xm2b VC P1 DEG VDD sg13_lv_pmos w=50u l=0.5u ng=10
xm2c VC P1 DEG VDD sg13_lv_pmos w=50u l=0.5u ng=10
xm2d VC P1 DEG VDD sg13_lv_pmos w=50u l=0.5u ng=10
xrdeg VDD DEG VSS rppd w=1u l=93u $ about 24k for 1.7u at 27 C

* Cascoded NMOS mirror
* The cascodes hold both lower devices at the same VDS.
xmbc VC VC N2 VSS sg13_lv_nmos w=10u l=1u ng=2 $ VC near 2 VGS leaves 0.5 V across xm2 at 1.14 V
xmb N2 N2 VSS VSS sg13_lv_nmos w=10u l=1u ng=2
xmac P1 VC XA VSS sg13_lv_nmos w=10u l=1u ng=2
xma XA N2 VSS VSS sg13_lv_nmos w=10u l=1u ng=2

* IBP diode
xmgc IBP VC XG VSS sg13_lv_nmos w=10u l=1u ng=2
xmg XG N2 VSS VSS sg13_lv_nmos w=10u l=1u ng=2 $ copies the core branch, 1:1
xmf IBP IBP VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 $ quarter source unit, 32 times less than a main source

* IBN diode
xme IBN IBP VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 $ quarter source unit
* The sink units run at a larger VDS than this diode at the typical corner, and the
* NMOS weak-inversion DIBL raises their current, so the diode is 10% wider than a quarter unit.
xmd IBN IBN VSS VSS sg13_lv_nmos w=11u l=1u ng=2

* Bias line decoupling
* The swap comparator's strobes move FN by tens of mV, and the sinks' drains couple
* that into IBN. The main and replica followers answer a step on IBN differently, so
* what is left of it at the sampling edge reaches the magnitude. More capacitance on
* IBP made that worse at the typical corner, so IBP keeps its 0.6 pF.
xcbn IBN VSS cap_cmim w=56.6u l=56.6u $ 4.8 pF, about three times the sink gates', cuts the kick on IBN to a third
xcbp VDD IBP cap_cmim w=20u l=20u $ 0.6 pF, small beside the source gates

* Start-up
* START rests on its capacitor at power-up, so xms3 lifts VC until the core pulls P1
* down and xmsu charges START to VDD. No static current is left once the core runs.
* Power-down empties START, so the same kick restarts the core when PD falls.
xms3 VC START KICK VDD sg13_lv_pmos w=1u l=1u $ weak kick, off at VSG = 0
xmsu START P1 VDD VDD sg13_lv_pmos w=8u l=0.5u $ START within 0.3 V of VDD 90 to 240 ns after PD falls, which ends the kick
xcs START VSS cap_cmim w=10u l=10u $ 150 fF, well above the gate and junction coupling to VDD

* VCMT divider, twelve equal units of about 16.6k
* VCMT carries the top plates' charge every frame and settles tens of mV low, so
* it has a string of its own and never pulls VCM away from the input common mode.
xrd1 VREF T11 VSS rppd w=1u l=64u
xrd2 T11 T10 VSS rppd w=1u l=64u
xrd3 T10 T9 VSS rppd w=1u l=64u
xrd4 T9 T8 VSS rppd w=1u l=64u
xrd5 T8 VCMT VSS rppd w=1u l=64u
xrd6 VCMT T6 VSS rppd w=1u l=64u
xrd7 T6 T5 VSS rppd w=1u l=64u
xrd8 T5 T4 VSS rppd w=1u l=64u
xrd9 T4 T3 VSS rppd w=1u l=64u
xrd10 T3 T2 VSS rppd w=1u l=64u
xrd11 T2 T1 VSS rppd w=1u l=64u
xrd12 T1 T0 VSS rppd w=1u l=64u

* VCM divider, eight units of about 33k
* VCM only sees gate charge, so its string draws less.
xrm1 VREF M7 VSS rppd w=1u l=128u
xrm2 M7 M6 VSS rppd w=1u l=128u
xrm3 M6 M5 VSS rppd w=1u l=128u
xrm4 M5 VCM VSS rppd w=1u l=128u
xrm5 VCM M3 VSS rppd w=1u l=128u
xrm6 M3 M2 VSS rppd w=1u l=128u
xrm7 M2 M1 VSS rppd w=1u l=128u
xrm8 M1 M0 VSS rppd w=1u l=128u

* Tap decoupling
* Each frame dumps a few hundred fC on VCMT, so it gets 15 pF
xcmt1 VCMT VSS cap_cmim w=50u l=50u
xcmt2 VCMT VSS cap_cmim w=50u l=50u
xcmt3 VCMT VSS cap_cmim w=50u l=50u
xcmt4 VCMT VSS cap_cmim w=50u l=50u
xcm1 VCM VSS cap_cmim w=35u l=35u
xcm2 VCM VSS cap_cmim w=35u l=35u

* Power-down
* PD comes from the logic at VDD levels and is asynchronous. The core, both bias lines
* and both divider strings are cut, and no node is left to fade on leakage alone.
xpdbp PDB PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, drives four small gates
xpdbn PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpdp1 P1 PDB VDD VDD sg13_lv_pmos w=0.5u l=0.5u $ core PMOS gates to VDD, long so that its leakage is nothing beside the core's 1.7u
xpdvc VC PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ empties VC, which shuts the cascodes and every mirror copy, minimum for the least leakage
* A runt PD pulse must never leave the core off with START still high, so START is
* emptied within 0.5 ns, faster than the weak VC clamp can stop the core. The
* reference came back after pulses of 0.3, 1 and 3 ns at every corner.
xpdst START PD VSS VSS sg13_lv_nmos w=1u l=0.13u
xpdks KICK PD VDD VDD sg13_lv_pmos w=1u l=0.13u $ blocks the kick while START is held low, far stronger than the 1u/1u kick it feeds
* Without these two the lines fade only through their own diodes, and the
* followers still draw 11 uA 1 us after PD rises and 4 uA after 3 us (tt). Their
* leakage moves the follower currents by less than 0.1% at ff_hot.
xpdibp IBP PDB VDD VDD sg13_lv_pmos w=1u l=0.3u $ PMOS sources off
xpdibn IBN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NMOS sinks off
* Divider feet, open in power-down, so both taps rise to VREF and the strings carry
* only the feet's leakage.
* Each foot adds its on-resistance to the bottom of its string.
xpdt T0 PDB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ about 140 ohm under the 200k string, VCMT up by 0.4 mV
xpdm M0 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ about 300 ohm under the 265k string, VCM up by 0.7 mV
.ends fs_iref

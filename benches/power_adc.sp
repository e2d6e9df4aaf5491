fagus-swap power: whole converter over normal frames, near-Nyquist tone, logic through d_cosim

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/fs_adc.spice

* The default reltol=1e-3 takes about two thirds of the CPU time of 1e-4.
.options reltol=1e-3 klu

* supplies, reference through its source impedance
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 2

* 64 MHz clock, first frame edge at 5 ns
* The logic's reset synchronizer needs two edges after RST_N rises, so two early
* edges at 2.6 and 3.6 ns release it and the first frame still starts at 5 ns.
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 7.7125n 15.625n)
vsynchronizer synchronizer_source 0 pwl(0 0 2.5n 0 2.6n {vdd} 3n {vdd} 3.1n 0 3.5n 0 3.6n {vdd} 4n {vdd} 4.1n 0)
bclock clock_joined 0 v=max(v(clock_source), v(synchronizer_source))
rclock clock_joined clock 100
* Reset falls after the operating point, so the logic sees its edge.
vreset reset_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd})
rreset reset_source reset_n 100
vcal cal 0 0
vpd pd 0 0

* -1 dBFS tone, 3 periods in the 7 measured frames (857 kHz), so the samples
* fall on 7 evenly spaced phases
vdiff vd 0 sin(0 0.713 857142.857)
bplus vinp_source 0 v=0.6+v(vd)/2
bminus vinn_source 0 v=0.6-v(vd)/2
rplus vinp_source vinp 5k
rminus vinn_source vinn 5k

* converter
* The VCMT tap finds its operating point more reliably from its nominal value.
.nodeset v(xadc.vcmt)=0.7
* Both comparator latches start from a definite state, since a balanced
* latch can stop the operating point under mismatch.
.nodeset v(cmp)=0 v(xadc.cmpb)={vdd} v(xadc.swpb)=0 v(swp)={vdd}

xadc vinp vinn vref trk smp cks ckc short pd dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 swp cmp vcm vdd vss fs_adc

* conversion control, both frame counts zero, so every frame is a normal one
aread [clock reset_n cal pd swp cmp] [dclock dreset_n dcal dpd dswp dcmp] reader
.model reader adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
acontrol [dclock dreset_n dcal dpd dswp dcmp] [dtrk dsmp dcks dckc dshort dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 ddvalid dovr] null control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fs_sar_normal.vvp"] delay=100p
adrive [dtrk dsmp dcks dckc dshort dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [trk smp cks ckc short dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
aoutput [ddvalid] [dvalid] driver

* Seven frames from rising edge 64, after two frames for the bias to settle.
* Steps of up to 1 ns move the averages by less than 0.1% against 0.5 ns.
* The block currents are device currents at the supply side of each branch. The
* eight main and four replica units of each follower share all their nodes, so
* one unit's current is taken that many times. PSP gives a PMOS's terminal
* currents with the sign of an NMOS, so a PMOS source at VDD reads negative.
.control
set followers = ( @n.xadc.xfollow.xmn1.nsg13_lv_nmos[ide] @n.xadc.xfollow.xsp1.nsg13_lv_pmos[ise] )
set replicas = ( @n.xadc.xfollow.xrn1.nsg13_lv_nmos[ide] @n.xadc.xfollow.xtp1.nsg13_lv_pmos[ise] )
set reference = ( @n.xadc.xiref.xm1.nsg13_lv_pmos[ise] @n.xadc.xiref.xmf.nsg13_lv_pmos[ise]
+ @n.xadc.xiref.xme.nsg13_lv_pmos[ise] @n.xadc.xiref.xms3.nsg13_lv_pmos[ise] @n.xadc.xiref.xmsu.nsg13_lv_pmos[ise] )
set dividers = ( @n.xadc.xiref.xrdeg.nr1[ibody] @n.xadc.xiref.xrd1.nr1[ibody] @n.xadc.xiref.xrm1.nr1[ibody] )
set sampling = ( @n.xadc.xcdac.xmsmp1p.nsg13_lv_pmos[ise] @n.xadc.xcdac.xmsmp2p.nsg13_lv_pmos[ise]
+ @n.xadc.xcdac.xmsmp3p.nsg13_lv_pmos[ise] @n.xadc.xcdac.xmsmp4p.nsg13_lv_pmos[ise] )
set comparators = ( @n.xadc.xswapcmp.xbuf1p.nsg13_lv_pmos[ise] @n.xadc.xswapcmp.xbuf2p.nsg13_lv_pmos[ise] @n.xadc.xswapcmp.xlatpp.nsg13_lv_pmos[ise]
+ @n.xadc.xswapcmp.xlatpn.nsg13_lv_pmos[ise] @n.xadc.xswapcmp.xrstp.nsg13_lv_pmos[ise] @n.xadc.xswapcmp.xrstq.nsg13_lv_pmos[ise]
+ @n.xadc.xswapcmp.xrstxp.nsg13_lv_pmos[ise] @n.xadc.xswapcmp.xrstxn.nsg13_lv_pmos[ise] @n.xadc.xswapcmp.xbufpp.nsg13_lv_pmos[ise]
+ @n.xadc.xswapcmp.xbufqp.nsg13_lv_pmos[ise] @n.xadc.xswapcmp.xsr1p.nsg13_lv_pmos[ise] @n.xadc.xswapcmp.xsr3p.nsg13_lv_pmos[ise]
+ @n.xadc.xmain.xbuf1p.nsg13_lv_pmos[ise] @n.xadc.xmain.xbuf2p.nsg13_lv_pmos[ise] @n.xadc.xmain.xlatpp.nsg13_lv_pmos[ise]
+ @n.xadc.xmain.xlatpn.nsg13_lv_pmos[ise] @n.xadc.xmain.xrstp.nsg13_lv_pmos[ise] @n.xadc.xmain.xrstq.nsg13_lv_pmos[ise]
+ @n.xadc.xmain.xrstxp.nsg13_lv_pmos[ise] @n.xadc.xmain.xrstxn.nsg13_lv_pmos[ise] @n.xadc.xmain.xbufpp.nsg13_lv_pmos[ise]
+ @n.xadc.xmain.xbufqp.nsg13_lv_pmos[ise] @n.xadc.xmain.xsr1p.nsg13_lv_pmos[ise] @n.xadc.xmain.xsr3p.nsg13_lv_pmos[ise] )
save i(vsupply) i(vreference) v(vdd) v(vref_source) v(dvalid) v(swp)
save $followers $replicas $reference $dividers $sampling $comparators
tran 1n 4490n

meas tran i_vdd_avg avg i(vsupply) from=989.375n to=4489.375n
meas tran i_vref_avg avg i(vreference) from=989.375n to=4489.375n
meas tran supply_v avg v(vdd) from=989.375n to=4489.375n
meas tran reference_v avg v(vref_source) from=989.375n to=4489.375n
meas tran dvalid_max max v(dvalid) from=989.375n to=4489.375n
meas tran swp_min min v(swp) from=989.375n to=4489.375n
meas tran swp_max max v(swp) from=989.375n to=4489.375n

* branch currents, positive out of VDD or VREF
let i_followers = 8 * @n.xadc.xfollow.xmn1.nsg13_lv_nmos[ide] - 8 * @n.xadc.xfollow.xsp1.nsg13_lv_pmos[ise]
let i_replicas = 4 * @n.xadc.xfollow.xrn1.nsg13_lv_nmos[ide] - 4 * @n.xadc.xfollow.xtp1.nsg13_lv_pmos[ise]
let i_reference = 0
foreach device $reference
  let i_reference = i_reference - $device
end
* a resistor's body current is negative from its first terminal to its second
let i_reference = i_reference - @n.xadc.xiref.xrdeg.nr1[ibody]
let i_dividers = 0 - @n.xadc.xiref.xrd1.nr1[ibody] - @n.xadc.xiref.xrm1.nr1[ibody]
let i_sampling = 0
foreach device $sampling
  let i_sampling = i_sampling - $device
end
let i_comparators = 0
foreach device $comparators
  let i_comparators = i_comparators - $device
end
meas tran followers_i avg i_followers from=989.375n to=4489.375n
meas tran replicas_i avg i_replicas from=989.375n to=4489.375n
meas tran reference_i avg i_reference from=989.375n to=4489.375n
meas tran dividers_i avg i_dividers from=989.375n to=4489.375n
meas tran sampling_i avg i_sampling from=989.375n to=4489.375n
meas tran comparators_i avg i_comparators from=989.375n to=4489.375n
.endc
.end

fagus-swap power: whole converter with the conversion control as standard-cell transistors

.include ../cells/fs_adc.spice
.include ../build/logic/fs_sar_cells.spice
.param vdd=1.2 vref=1.2

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 2

vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 7.7125n 15.625n)
rclock clock_source clock 100
* Reset is low at the operating point, so every register starts from its reset state.
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
rreset reset_source reset_n 100
vcal cal 0 0

* -1 dBFS tone near Nyquist (0.7 V peak differential)
vdiff vd 0 sin(0 0.713 0.9765625meg)
bplus vinp_source 0 v=0.6+v(vd)/2
bminus vinn_source 0 v=0.6-v(vd)/2
rplus vinp_source vinp 5k
rminus vinn_source vinn 5k

* The divider taps find their operating point more reliably from their nominal values.
.nodeset v(xadc.vcm)=0.6 v(xadc.vcmt)=0.7
* Both comparator latches start from a definite state, since a balanced
* latch can stop the operating point under mismatch.
.nodeset v(cmp)=0 v(xadc.cmpb)={vdd} v(xadc.swpb)=0 v(swp)={vdd}

xadc vinp vinn vref trk smp cks ckc short dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 swp cmp vcm vdd vss fs_adc
xcontrol clock reset_n cal swp cmp trk smp cks ckc short dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid vdd vss fs_sar_cells

* output pins see a small load each
cout9 dout9 0 5f
cout8 dout8 0 5f
cout7 dout7 0 5f
cout6 dout6 0 5f
cout5 dout5 0 5f
cout4 dout4 0 5f
cout3 dout3 0 5f
cout2 dout2 0 5f
cout1 dout1 0 5f
cout0 dout0 0 5f
coutvalid dvalid 0 5f

* The standard cells take about 20 minutes of CPU for each microsecond of
* circuit time, so the first normal frame (frame 16, 8 us in) is out of reach.
* We measure frame 1, the second discarded frame, from clock edge 31 to clock
* edge 63. It runs the whole SAR search, but the swap comparator is not strobed
* and the follower gates sit on VCM.
.save i(vsupply) i(vreference) v(vdd) v(vref_source)
.tran 0.2n 1.0u
.meas tran i_vdd_avg avg i(vsupply) from=489.375n to=989.375n
.meas tran i_vref_avg avg i(vreference) from=489.375n to=989.375n
.control
run
let supply_v = v(vdd)[0]
let reference_v = v(vref_source)[0]
print supply_v reference_v
.endc
.end

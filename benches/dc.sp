fagus-swap dc: whole converter, offset frames, then eight DC inputs and two full-scale points

.include ../cells/fs_adc.spice
.param vdd=1.2 vref=1.2

* supplies, reference through its source impedance
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 2

* 64 MHz clock, reset released before the first edge
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 7.7125n 15.625n)
rclock clock_source clock 100
* Reset falls after the operating point, so the logic sees its edge.
vreset reset_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd})
rreset reset_source reset_n 100
vcal cal 0 0

* Input i is converted in frame 16 + i, after eight discarded and eight offset
* frames. It changes in cycle 20 of the frame before, while the follower gates hold.
vdiff vd 0 pwl(0 0 7809.688n 0 7810.688n 0.7 8309.688n 0.7 8310.688n -0.7 8809.688n -0.7 8810.688n 0.35
+ 9309.688n 0.35 9310.688n -0.35 9809.688n -0.35 9810.688n 0.05 10309.688n 0.05 10310.688n -0.05
+ 10809.688n -0.05 10810.688n 0.004 11309.688n 0.004 11310.688n -0.004 11809.688n -0.004 11810.688n 0.8
+ 12309.688n 0.8 12310.688n -0.8)
bplus vinp_source 0 v=0.6+v(vd)/2
bminus vinn_source 0 v=0.6-v(vd)/2
rplus vinp_source vinp 5k
rminus vinn_source vinn 5k

* converter
* The divider taps find their operating point more reliably from their nominal values.
.nodeset v(xadc.vcm)=0.6 v(xadc.vcmt)=0.7
* Both comparator latches start from a definite state, since a balanced
* latch can stop the operating point under mismatch.
.nodeset v(cmp)=0 v(xadc.cmpb)={vdd} v(xadc.swpb)=0 v(swp)={vdd}

xadc vinp vinn vref trk smp cks ckc short dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 swp cmp vcm vdd vss fs_adc

* conversion control
aread [clock reset_n cal swp cmp] [dclock dreset_n dcal dswp dcmp] reader
.model reader adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
acontrol [dclock dreset_n dcal dswp dcmp] [dtrk dsmp dcks dckc dshort dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 ddvalid] null control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fs_sar.vvp"] delay=100p
adrive [dtrk dsmp dcks dckc dshort dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [trk smp cks ckc short dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
aoutput [do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 ddvalid] [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid] driver

.control
save vd smp dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n 13u
linearize vd smp dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
set wr_singlescale
set wr_vecnames
wrdata dc_codes.txt vd smp dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end

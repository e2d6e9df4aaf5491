fagus-swap overload: full scale to the rails on both signs, with OVR

.include ../cells/fs_adc.spice
.param vdd=1.2 vref=1.2 cm=0.6

* supplies, reference through its source impedance
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 2

* 64 MHz clock, reset released before the first edge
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

* The logic is built without the discarded frames and with two offset frames,
* frames 0 and 1. Level i is converted in frame 2 + i and is set in cycle 20 of
* the frame before, while the follower gates hold. Each input is clamped at the
* rails, so the last pair puts VINP at VDD and VINN at VSS.
vlevel level 0 pwl(0 0 809.6875n 0 810.6875n 0.78 1309.6875n 0.78 1310.6875n -0.78 1809.6875n -0.78
+ 1810.6875n 0.8 2309.6875n 0.8 2310.6875n -0.8 2809.6875n -0.8 2810.6875n 0.82 3309.6875n 0.82
+ 3310.6875n -0.82 3809.6875n -0.82 3810.6875n 0.86 4309.6875n 0.86 4310.6875n -0.86
+ 4809.6875n -0.86 4810.6875n 0.92 5309.6875n 0.92 5310.6875n -0.92 5809.6875n -0.92 5810.6875n 1
+ 6309.6875n 1 6310.6875n -1 6809.6875n -1 6810.6875n 1.1 7309.6875n 1.1 7310.6875n -1.1
+ 7809.6875n -1.1 7810.6875n 1.2 8309.6875n 1.2 8310.6875n -1.2)
bplus vinp_source 0 v=min(max({cm}+v(level)/2, 0), {vdd})
bminus vinn_source 0 v=min(max({cm}-v(level)/2, 0), {vdd})
rplus vinp_source vinp 5k
rminus vinn_source vinn 5k

* converter
* The divider taps find their operating point more reliably from their nominal values.
.nodeset v(vcm)=0.6 v(xadc.vcmt)=0.7 v(xadc.cms)={cm}
* Both comparator latches start from a definite state, since a balanced
* latch can stop the operating point under mismatch. They are held with .ic,
* because with a nodeset the main latch still came out balanced at ff_hot once
* gmin stepping had started.
* Before the first frame SMP and TRK are low, so the top plates and the
* half-unit midpoints float on leakage alone. They are held at VCMT's nominal
* level, or gmin and source stepping fail at ff_hot under mismatch and ngspice
* falls back to a transient operating point.
.ic v(cmp)=0 v(xadc.cmpb)={vdd} v(xadc.swpb)=0 v(swp)={vdd}
.ic v(xadc.topp)={vref*7/12} v(xadc.topn)={vref*7/12} v(xadc.xcdac.mid0)={vref*7/12} v(xadc.xcdac.midgp)={vref*7/12}

xadc vinp vinn vref trk smp cks ckc short pd dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 swp cmp vcm vdd vss fs_adc

* conversion control
aread [clock reset_n cal pd swp cmp] [dclock dreset_n dcal dpd dswp dcmp] reader
.model reader adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
acontrol [dclock dreset_n dcal dpd dswp dcmp] [dtrk dsmp dcks dckc dshort dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 ddvalid dovr] null control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fs_sar_tone.vvp"] delay=100p
adrive [dtrk dsmp dcks dckc dshort dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [trk smp cks ckc short dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
aoutput [do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 ddvalid dovr] [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ovr] driver

.options reltol=1e-3 klu

.control
save vinp_source vinn_source smp dvalid ovr dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n 9u 0 2n
let vd = v(vinp_source) - v(vinn_source)
set wr_singlescale
set wr_vecnames
wrdata overload_codes.txt vd smp dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ovr
.endc
.end

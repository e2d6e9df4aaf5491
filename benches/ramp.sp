fagus-swap ramp: reset released during the supply ramp, then overload frames

.include ../cells/fs_adc.spice
.param vdd=1.2 vref=1.2 cm=0.6

* Supply and reference rise from zero in 1 us, and RST_N rises at 0.5 us, halfway
* up, so the discarded frames must cover the reference's start-up.
vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 1
vground vss 0 0
vreference vref_source 0 pwl(0 0 1u {vref})
rreference vref_source vref 2

* 64 MHz clock
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 7.7125n 15.625n)
rclock clock_source clock 100
vreset reset_source 0 pwl(0 0 500n 0 500.1n {vdd})
rreset reset_source reset_n 100
vcal cal 0 0
vpd pd 0 0

* Frames count from the third clock edge after RST_N rises, the first that
* passes the logic's reset synchronizer, so frames 0 to 7 are discarded, 8 to 15 are
* the offset frames, and input i is converted in frame 16 + i: +0.7 V and -0.7 V
* as in the settled start of the dc bench, then the inputs at the rails (+1.2 V)
* followed by +4 mV, and the same with the signs swapped.
vdiff vd 0 pwl(0 0 8340.9375n 0 8341.9375n 0.7 8840.9375n 0.7 8841.9375n -0.7 9340.9375n -0.7 9341.9375n 1.2
+ 9840.9375n 1.2 9841.9375n 0.004 10340.9375n 0.004 10341.9375n -1.2 10840.9375n -1.2 10841.9375n -0.004)
bplus vinp_source 0 v={cm}+v(vd)/2
bminus vinn_source 0 v={cm}-v(vd)/2
rplus vinp_source vinp 5k
rminus vinn_source vinn 5k

* converter

xadc vinp vinn vref trk smp cks ckc short pd dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 swp cmp vcm vdd vss fs_adc

* conversion control
aread [clock reset_n cal pd swp cmp] [dclock dreset_n dcal dpd dswp dcmp] reader
.model reader adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
acontrol [dclock dreset_n dcal dpd dswp dcmp] [dtrk dsmp dcks dckc dshort dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 ddvalid dovr] null control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fs_sar.vvp"] delay=100p
adrive [dtrk dsmp dcks dckc dshort dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [trk smp cks ckc short dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
aoutput [do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 ddvalid dovr] [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ovr] driver

* The codes need no tighter tolerance than ngspice's default. Note that xtrtol
* must stay unset: back at 7, it stopped runs at a main comparator strobe with
* the timestep too small.
.options reltol=1e-3 klu

.control
save vd smp dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xadc.vcmt xadc.topp xadc.topn
tran 0.5n 11.55u 0 2n uic
let top_cm = (v(xadc.topp) + v(xadc.topn)) / 2
let vcmt = v(xadc.vcmt)
linearize vd smp dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vcmt top_cm
set wr_singlescale
set wr_vecnames
wrdata dc_codes.txt vd smp dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vcmt top_cm
.endc
.end

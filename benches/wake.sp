fagus-swap wake: whole converter at one DC input, before and after a power-down

.include ../cells/fs_adc.spice
.param vdd=1.2 vref=1.2 cm=0.6 vin=0.7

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

* The logic is built without the discarded frames, with two offset frames and
* eight wake frames. Frames 0 and 1 are offset frames and frames 2 and 3 normal
* ones. PD rises between two clock edges after frame 3 has given its code, stays
* high for 1 us and falls between two clock edges again.
vpd pd_source 0 pwl(0 0 2030n 0 2030.1n {vdd} 3028n {vdd} 3028.1n 0)
rpd pd_source pd 100

* one DC input throughout
vdiff vd 0 {vin}
bplus vinp_source 0 v={cm}+v(vd)/2
bminus vinn_source 0 v={cm}-v(vd)/2
rplus vinp_source vinp 5k
rminus vinn_source vinn 5k

* converter
* The divider taps find their operating point more reliably from their nominal values.
.nodeset v(vcm)=0.6 v(xadc.vcmt)=0.7 v(xadc.cms)={cm}
* Both comparator latches, the top plates and the half-unit midpoints start from
* definite levels, as in the dc bench.
.ic v(cmp)=0 v(xadc.cmpb)={vdd} v(xadc.swpb)=0 v(swp)={vdd}
.ic v(xadc.topp)={vref*7/12} v(xadc.topn)={vref*7/12} v(xadc.xcdac.mid0)={vref*7/12} v(xadc.xcdac.midgp)={vref*7/12}

xadc vinp vinn vref trk smp cks ckc short pd dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 swp cmp vcm vdd vss fs_adc

* conversion control
aread [clock reset_n cal pd swp cmp] [dclock dreset_n dcal dpd dswp dcmp] reader
.model reader adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
acontrol [dclock dreset_n dcal dpd dswp dcmp] [dtrk dsmp dcks dckc dshort dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 ddvalid dovr] null control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fs_sar_wake.vvp"] delay=100p
adrive [dtrk dsmp dcks dckc dshort dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [trk smp cks ckc short dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
aoutput [do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 ddvalid dovr] [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ovr] driver

.options reltol=1e-3 klu

.control
set num_threads=1
save vd pd smp dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xadc.vcmt xadc.topp xadc.topn
+ @n.xadc.xiref.xm1.nsg13_lv_pmos[ids]
tran 0.5n 8.1u 0 2n
let top_cm = (v(xadc.topp) + v(xadc.topn)) / 2
let vcmt = v(xadc.vcmt)
let core = @n.xadc.xiref.xm1.nsg13_lv_pmos[ids]
linearize vd pd smp dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vcmt top_cm core
set wr_singlescale
set wr_vecnames
wrdata wake_codes.txt vd pd smp dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vcmt top_cm core
.endc
.end

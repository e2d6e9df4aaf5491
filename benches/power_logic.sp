fagus-swap power: conversion control on the kit's standard cells, one normal frame

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* This netlist has no discarded frames and takes its zero offset estimate after
* reset as calibrated, so its first frame after reset is a normal one. It differs
* from the product's cells only in the reset values of the mode, frame counter,
* SHORT and calibration flag, and carries the offset logic, its clock gates and
* the clock buffers as the routed block has them.
.include $ROOT/build/logic/fs_sar_normal_cells.spice

* Standard cells at the default tolerance, because reltol=1e-4 nearly doubles
* the run. KLU takes a fifth less CPU time than Sparse here, with the same current,
* and the trapezoidal rule a sixth less than the header's Gear (88.67 against
* 88.66 uA at typical).
.options reltol=1e-3 klu method=trap

* own supply
vlogic vdd_logic 0 {vdd}

* 64 MHz clock as in the converter benches, first rising edge at 5 ns
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 7.7125n 15.625n)
rclock clock_source clock 100

* Reset is low at the operating point, so every register starts from its reset state.
* Its release passes two flip-flops, so the core's first edge is rising edge 3.
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
rreset reset_source reset_n 100
rcal cal 0 100
rpd pd 0 100

* comparator decisions, 3 ns after each CKC edge (rising edges 12 to 30), from an SR latch
vcmp cmp_source 0 pwl(0 0 179.875n 0 179.975n {vdd} 211.125n {vdd} 211.225n 0 242.375n 0 242.475n {vdd}
+ 304.875n {vdd} 304.975n 0 336.125n 0 336.225n {vdd} 367.375n {vdd} 367.475n 0 429.875n 0 429.975n {vdd}
+ 461.125n {vdd} 461.225n 0)
rcmp cmp_source cmp 1k

* one swap flip in the track window, as a near-Nyquist tone gives in most frames
vswp swp_source 0 pwl(0 {vdd} 39.25n {vdd} 39.35n 0)
rswp swp_source swp 1k

xcontrol clock reset_n cal pd swp cmp trk smp cks ckc short dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ovr vdd_logic 0 fs_sar_normal_cells

* Output loads
* The converter bench drives these pins from ideal bridges, so their charge is
* counted here. Each is the wire load in fs_adc plus the gates that it drives.
ctrk trk 0 40f
csmp smp 0 25f
ccks cks 0 15f
cckc ckc 0 15f
cshort short 0 12f
cdac9 dac9 0 5f
cdac8 dac8 0 5f
cdac7 dac7 0 5f
cdac6 dac6 0 5f
cdac5 dac5 0 5f
cdac4 dac4 0 5f
cdac3 dac3 0 5f
cdac2 dac2 0 5f
cdac1 dac1 0 5f
cdac0 dac0 0 5f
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
cvalid dvalid 0 5f
covr ovr 0 5f

* One frame, from just before rising edge 3 to just before rising edge 35, holds
* every edge of the 32-cycle sequence once. Steps of up to 2 ns between the edges
* move the average by 0.3% against 0.5 ns and save a fifth of the run.
.control
save i(vlogic) v(vdd_logic) v(dvalid)
tran 2n 537.25n
meas tran logic_i_avg avg i(vlogic) from=36.15n to=536.15n
meas tran logic_v avg v(vdd_logic) from=36.15n to=536.15n
meas tran logic_dvalid max v(dvalid) from=36.15n to=536.15n
.endc
.end

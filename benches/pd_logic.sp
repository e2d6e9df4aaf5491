fagus-swap power-down: conversion control on the kit's standard cells, PD high with the clock running

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/fs_sar_cells.spice

.options reltol=1e-3 klu

* own supply
vlogic vdd_logic 0 {vdd}

* 64 MHz clock as in the converter benches, first rising edge at 5 ns
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 7.7125n 15.625n)
rclock clock_source clock 100

* Reset is low at the operating point and released at 2 ns while PD stays high,
* so the core holds its reset state with its clock stopped.
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
rreset reset_source reset_n 100
vpd pd_source 0 {vdd}
rpd pd_source pd 100
rcal cal 0 100
rswp swp 0 1k
rcmp cmp 0 1k

xcontrol clock reset_n cal pd swp cmp trk smp cks ckc short dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ovr vdd_logic 0 fs_sar_cells

* output loads as in the power bench
ctrk trk 0 40f
csmp smp 0 25f
ccks cks 0 15f
cckc ckc 0 15f
cshort short 0 12f

* Four whole cycles from rising edge 3, after the synchronizer has taken the
* clock. The current is mostly the clock pin's flip-flops, gate and clock
* buffers and the cells' leakage, and the analog controls must stay low.
.control
save i(vlogic) v(vdd_logic) v(trk) v(smp) v(cks) v(ckc) v(short)
tran 1n 99n
meas tran pd_logic_i_avg avg i(vlogic) from=36.15n to=98.65n
meas tran pd_logic_v avg v(vdd_logic) from=36.15n to=98.65n
meas tran pd_trk_max max v(trk) from=36.15n to=98.65n
meas tran pd_smp_max max v(smp) from=36.15n to=98.65n
meas tran pd_cks_max max v(cks) from=36.15n to=98.65n
meas tran pd_ckc_max max v(ckc) from=36.15n to=98.65n
meas tran pd_short_max max v(short) from=36.15n to=98.65n
.endc
.end

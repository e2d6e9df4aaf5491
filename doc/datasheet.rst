fagus-swap datasheet
====================

fagus-swap is a 10-bit, 2 MS/s successive-approximation ADC with its own input
buffer, made for the I and Q baseband of a narrowband IoT receiver on IHP
SG13G2. The buffer and the converter share one supply of 1.14 to 1.32 V over
0 to 85 C, and the input is 1.6 Vpp differential around 0.6 V common mode.

The buffer is a pair of deliberately unlike source followers. A StrongARM swap
comparator decides which input is higher, and CMOS switches route that input
to an NMOS follower and the lower one to a PMOS follower, so each follower
covers only half the range and one 1.2 V rail is enough. The swap decision is
the sign bit, and the SAR resolves the magnitude in nine bits and a half-LSB
step. The pair's level shift of about 0.8 V is cancelled in the CDAC by a
replica pair, and the residual offset is measured in offset frames with the
follower gates tied together and subtracted before the sign is applied.

.. code-block:: text

    VINP, VINN ─┬─► fs_swap ── GN, GP ──► fs_followers ── FN, FP ──► fs_cdac ── TOPP, TOPN ──► fs_strongarm (main) ── CMP
                │     ▲ SWP     ▲ CMS        ▲ CMS      └─ RP, RN ──►   ▲                                            │
                ├─► fs_swapiso ─► fs_strongarm (swap)   fs_iref ── IBN, IBP, VCM (out), VCMT                         ▼
                └─► fs_cmsense ── CMS  ▲ CKS   CLK 64 MHz, RST_N, CAL, PD ──► fs_sar ── TRK SMP SHORT DAC[9:0] CKC ──► DOUT[9:0], DVALID, OVR

The IP is two views. ``fs_adc`` is the analog part (SPICE, with fs_swap and
fs_followers drawn), and ``fs_sar`` is the conversion control
(SystemVerilog, synthesised onto the kit's standard cells with its clock
gates).

Main figures
------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Resolution
     - 10 bits, two's complement
   * - Sample rate
     - 2 MS/s from a 64 MHz clock (32 cycles a conversion)
   * - Supply
     - 1.14 to 1.32 V, one rail for buffer, converter and logic
   * - Reference
     - 1.2 V (VREF), about 16 uA
   * - Full scale
     - 1.6 Vpp differential, about 1.85 mV a code
   * - Input common mode
     - 0.6 V, within about 20 mV (see below)
   * - Temperature
     - 0 to 85 C
   * - Power at 2 MS/s, typical
     - about 363 uW with the logic (table below)

Ports
-----

.. list-table:: fs_adc (analog)
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VINP, VINN
     - in
     - differential input, driven through about 5 kOhm or less a side
   * - VCM
     - out
     - common-mode target for the driver's common-mode loop (divider tap, high impedance)
   * - VREF
     - in
     - 1.2 V reference for the CDAC and its drivers
   * - VDD, VSS
     - supply
     - 1.14 to 1.32 V
   * - PD
     - in
     - power-down, active high, asynchronous, from the same pin as fs_sar's pd
   * - TRK, SMP, CKS, CKC, SHORT, DAC[9:0]
     - in
     - from fs_sar
   * - SWP, CMP
     - out
     - swap and main comparator decisions, to fs_sar

.. list-table:: fs_sar (digital)
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - 64 MHz conversion clock
   * - rst_n
     - in
     - reset, active low, asserted asynchronously and released through a two-flip-flop synchronizer
   * - cal
     - in
     - repeats the offset frames, through a two-flip-flop synchronizer, taken in the frame if high at the rising edge that ends cycle 28
   * - pd
     - in
     - power-down, active high, asynchronous (see Power-down)
   * - swp, cmp
     - in
     - from fs_adc
   * - trk, smp, cks, ckc, short, dac[9:0]
     - out
     - to fs_adc
   * - dout[9:0]
     - out
     - conversion result, two's complement, saturated at +511 and -512
   * - dvalid
     - out
     - high for one clock cycle when dout is new
   * - ovr
     - out
     - changes with dout, high when that result lies beyond +/-432 codes, the code of +/-0.80 V at 1.85 mV a code

Timing
------

One conversion is a frame of 32 cycles of 15.625 ns. The input is sampled when
SMP falls, at the rising edge that starts cycle 8 (125 ns into the frame).

.. list-table::
   :header-rows: 1

   * - Cycles
     - Action
   * - 0 to 7
     - track: the followers drive the CDAC, and the swap comparator is strobed on every rising edge
   * - 8
     - SMP falls (sampling instant), TRK falls half a cycle later
   * - 10 to 27
     - nine magnitude bits, one main comparator strobe every two cycles
   * - 28, 29
     - half-LSB step for the offset fraction
   * - 30, 31
     - offset subtraction, sign and rounding; dout and dvalid change at the rising edge that ends cycle 30

dout holds its value for a whole frame, so it can be taken at any rising
edge of clk while dvalid is high or in the 31 cycles after it. The latency
from the sampling instant to dvalid is 23 cycles (359 ns).

Reference
---------

VREF feeds the CDAC's bottom plates and switch drivers and the two divider
strings behind VCM and VCMT. It draws about 10 uA steadily and, in every
frame, a burst of 1.1 to 1.5 pC that starts about 0.5 ns after TRK falls in
the middle of cycle 8 and is 90% done within 3 ns, with a peak near 2 mA. The
bit trials draw another 0.3 to 1.1 pC over the rest of the frame, so the mean
current at 2 MS/s is about 15 uA. The first main comparator strobe follows
the burst by 23.4 ns, and the search has no redundancy, so the droop that is
left at that strobe (table below) lowers the MSB trial's weight (see CDAC
linearity).

VREF must be decoupled at the pin by at least 200 pF behind a source
resistance of at most 100 Ohm, or by at least 1 nF behind at most 1 kOhm. A
steady drop in VREF only scales the gain. Behind 1 kOhm the mean level sits
about 15 mV low and the gain is 1.3% high. The dc bench feeds VREF through
100 Ohm with 200 pF at the pin, so every code-error row is met with it. The
table comes from nominal runs of the dc bench's deck with each network (no
mismatch), on transistors with the drawn blocks extracted.

.. list-table:: Reference networks
   :header-rows: 1

   * - Network
     - Corner
     - Code error
     - VREF droop at the first strobe
     - Gain error
   * - 2 Ohm, no decoupling
     - tt / ss_cold
     - 0.40 / 0.71 LSB
     -
     - -0.10 / +0.40%
   * - 100 Ohm, 200 pF
     - tt / ss_cold / ff_hot
     - 0.38 / 0.94 / 0.55 LSB
     - 1.9 to 2.6 mV
     - +0.10 / +0.60 / -0.43%
   * - 1 kOhm, 1 nF
     - tt / ss_cold
     - 0.82 / 0.52 LSB
     - 1.1 to 1.4 mV
     - +1.25 / +1.68%

No code moved by more than one at +/-0.35 V and below. No decoupling is
needed inside the IP. For scale, 200 pF of the kit's MIM would take about
0.13 mm2.

Reset and calibration
---------------------

Hold rst_n low until VDD and VREF are valid. rst_n asserts at once and is
released through a two-flip-flop synchronizer, so the first frame starts at
the third rising edge of clk after rst_n rises. After reset the converter
discards eight frames while its bias settles, then averages eight offset
frames, so the first dvalid comes at the 545th rising edge after rst_n rises
(about 8.5 us). During the offset frames SHORT ties both follower gates to
the input's own common mode and the swap comparator is not strobed. cal also
passes two flip-flops. If it is high at the rising edge that ends cycle 28,
the eight offset frames are repeated from the next frame on, without the
discarded ones, and a cal that is high only in cycles 29 to 31 is taken a
frame later. Hold cal for at least one clock cycle. A cal that comes during
the discarded frames, or during an offset frame other than the last, is taken
by the run already under way and does not restart it. dout keeps its last
value and dvalid stays low during offset frames.
Calibrate after a large change of supply or temperature. A fresh estimate
takes eight frames (4 us).

A supply dip does not need a reset for the analog part: the reference
restarts by itself within 2 us after dips to 0 V for 2 us and to 0.6 V for
1 us (supply_dip row). The logic does need rst_n if its supply dips.

Power-down
----------

PD is active high and asynchronous, and one pin drives fs_adc and fs_sar. In
fs_adc it stops the reference core and its start-up, pulls IBP to VDD and IBN
to VSS so that every follower current source turns off, opens the foot of
both divider strings, so VCM and VCMT rise to VREF, and opens a PMOS header on
the NMOS followers' drains and an NMOS footer on the PMOS followers' drains,
because the followers' sinks still leak several microamperes at fast and hot
with their gates at the rail. In fs_sar the pin holds trk, smp, cks, ckc,
short, dac and dvalid low at once, so neither comparator is strobed, and it
reaches the logic's state through the reset synchronizer, which stops the
core's clock behind a clock gate. Once the core has stopped, a second clock
gate on the clk pin closes too, so clk may keep running in power-down. dout
and the offset estimate are kept.

When PD falls, the reference restarts through the same start-up as at
power-up, within 0.70 us at every corner and also after a 5 ns runt pulse
(pd bench). The logic starts its first frame at the third rising edge after
PD falls and discards eight wake frames, so the first dvalid comes 4.51 us
after PD falls (between 4.50 and 4.52 us with PD's phase to clk), and its
codes equal those before power-down (the wake bench's codes at 0.7 V, typical
corner, were +378 before and after). No calibration is needed after
power-down unless supply or temperature moved. A calibration cut short by PD
is run again after the wake frames, and a cal during PD is lost.

Hold PD high for at least three clock cycles. A shorter pulse that reaches no
clock edge only masks the controls, so that frame's code is wrong while
dvalid stays high. Because VCM rises to VREF, a driver that servos its common
mode to VCM should be powered down with the converter. fs_cmsense still joins
VINP and VINN through 620 kOhm, so a differential input draws VD / 620 kOhm
from the driver, 1.3 uA at full scale.

.. list-table:: Current in power-down, clock running at the pin
   :header-rows: 1

   * - Corner
     - Converter core (VDD and VREF)
     - Logic
     - Total
   * - tt
     - 0.019 uA
     - 0.80 uA
     - 0.82 uA
   * - ss_cold
     - 0.002 uA
     - 0.67 uA
     - 0.67 uA
   * - ff_hot
     - 0.94 uA
     - 4.85 uA
     - 5.79 uA

At fast and hot the total misses the 1 uA that the power-down row allows,
because the logic's standard cells leak 4.07 uA there with no clock at all,
and the kit has no power switch cell. The logic must keep the offset estimate
and dout through power-down, so its supply cannot simply be cut. At typical
and at slow and cold the IP meets the row with the clock running. The table
comes from the pd bench on this version, transistors, with the drawn
followers and swap switches extracted and the logic's clock tree taken from
its routed block.

Overload
--------

Inputs beyond full scale clip in the followers near +/-452 codes, and the
output never wraps. ovr is high with every code beyond +/-432, so it marks
every input beyond 0.82 V, and inputs between 0.80 and 0.82 V may read either
way with the gain error over the corners. The table comes from the overload
bench (``make overload``), nominal, on transistors with the drawn blocks
extracted. The codes rise with the input and saturate, on both signs.

.. list-table:: Overload codes
   :header-rows: 1

   * - Input
     - ss_cold code, ovr
     - ff_hot code, ovr
   * - +/-0.78 V
     - +/-424, 0
     - +/-419, 0
   * - +/-0.80 V
     - +/-434, 1
     - +/-430, 0
   * - +/-0.82 V
     - +/-445, 1
     - +/-440, 1
   * - +/-0.86 V
     - +/-453, 1
     - +/-451, 1
   * - +/-0.92 V to the rails
     - +/-453, 1
     - +/-451, 1

Recovery takes no frame. In the ramp bench (``make modes``, typical corner,
run on an earlier version before the power-down and the synchronizers and not
rerun for this one) a frame at +/-1.2 V is followed by +/-4 mV, which reads
+/-2 as in the dc bench.

Input common mode
-----------------

The followers see their gate common mode from the input itself (fs_cmsense),
so the offset frames and the normal frames match as long as the input common
mode stays where the followers have room. The driver should servo its output
common mode to VCM. At the typical corner an input common mode of 0.58 V and
0.62 V converts the small and medium inputs to the same codes as 0.60 V. The
PMOS follower's headroom at slow, 1.14 V and 0 C leaves about 20 mV above
0.6 V, so the usable range is 0.58 to 0.62 V at the worst corner.

A common mode that moves faster than the sense (about 0.6 us) reaches the
followers' gates and not the replicas', so it passes into the magnitude as
(gN - gP) times its change. Both followers have their body on their source
(the NMOS followers in isolated p-wells), so gN is 0.939 and gP 0.958 at
+0.35 V and the typical corner. The table gives the magnitude per volt of
common mode against the magnitude per volt of differential input, from the
cmrr bench at the typical corner on the extracted followers and swap switches
(``signoff sim signoff/fagus_swap.toml cmrr --corner tt`` at commit a5d444d,
input +0.35 V). The dc bench converts one frame with a 50 mV common-mode step
200 ns before its sampling edge, inside the code-error rows.

.. list-table:: Common-mode rejection, typical corner
   :header-rows: 1

   * - Frequency
     - 10 kHz
     - 31.6 kHz
     - 100 kHz
     - 316 kHz
     - 1 MHz
     - 3.16 MHz
     - 10 MHz
   * - Rejection
     - 51.8 dB
     - 49.1 dB
     - 42.0 dB
     - 36.0 dB
     - 34.1 dB
     - 33.6 dB
     - 31.1 dB

For example, 10 mV of common mode at 1 MHz leaves about 0.2 mV in the
magnitude, about 0.1 LSB.

CDAC linearity
--------------

The CDAC is binary today. We measure its DNL at the major transitions of the
magnitude search with the cdac_dnl bench, on transistors: fs_cdac with its
bottom-plate switches and drivers, and the main comparator on the top plates.
The table is for VREF from a stiff source (2 Ohm without decoupling, as in the
cdac_dnl bench). Behind the 100 Ohm and 200 pF that the Reference section asks
for, VREF is still low from the sampling burst at the first strobe. The MSB
trial then sees a smaller weight than the later trials, and the search's 255
to 256 transition lies lower than the table gives.
Each of three frames samples a fixed magnitude and steps through the codes on
either side of the transitions near it, and the top-plate difference is read
0.3 ns before each strobe. A transition's DNL is its step over the LSB, less
one, where the LSB is the mean step over the nine-bit span (0.81 mV at the top
plates). Without mismatch every transition is within 0.024 LSB of an ideal
step at all three corners. Over 30 mismatch samples at the typical corner the
mid-code transition has a sigma of 0.16 LSB, close to the 0.2 LSB that the
kit's MIM matching predicts for 1.3 um2 units, and the worst transition of
any sample reaches 0.38 LSB. A segmented CDAC is planned to remove this step.

.. list-table:: Binary CDAC DNL, typical corner (cdac_dnl bench, nominal and 30 samples)
   :header-rows: 1

   * - Transition
     - Nominal (LSB)
     - Sigma (LSB)
     - Worst sample (LSB)
   * - 255 to 256
     - -0.007
     - 0.157
     - +0.317
   * - 127 to 128
     - +0.024
     - 0.143
     - +0.380
   * - 63 to 64
     - +0.004
     - 0.122
     - +0.236
   * - 31 to 32
     - +0.003
     - 0.063
     - -0.163
   * - 15 to 16
     - -0.000
     - 0.054
     - -0.125

Results
-------

Every figure below comes from one clean-clone run of ``.ci/run`` on commit
90edb90 (2026-12-25). The follower pair and the swap switches come from their
extraction in every converter bench, and the other blocks from their
schematics with estimated wire loads. Model figures come from the model bench,
whose block parameters are simulated at the same corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Code error, eight DC inputs, late sign change and common-mode step, nominal
     - 2 LSB
     - 0.38
     -
     -
     - transistors, dc bench
   * - The same, worst of three mismatch samples
     - 4 LSB
     - 0.43
     - 0.83
     - 0.68
     - transistors, dc bench
   * - Codes at +/-0.80 V against the fitted gain, worst of three samples
     - 4 LSB
     - 1.31
     - 0.67
     - 1.14
     - transistors, dc bench
   * - Residual pair offset, sigma of 30 samples
     - 5 mV (stretch 2.5)
     - 1.50 mV
     -
     -
     - transistors, offset bench
   * - Follower settling in the 125 ns track window
     - 0.5 LSB
     - 0.030
     - 0.078
     - 0.044
     - transistors, settle bench
   * - Follower VGS + VDSAT at zero input
     - 0.54 V
     -
     - 0.518 V
     -
     - transistors, headroom bench
   * - Reference start-up and restart after supply dips
     - 2 us
     - 0.43
     - 0.48
     - 0.23
     - transistors, startup and dip benches (worst of both)
   * - Swap kick's sampled excess
     - 0.1 LSB
     - 0.047
     - 0.041
     - 0.065
     - transistors, kick deck in the model bench
   * - SNDR, -1 dBFS at 999.5 kHz
     - 50 dB (stretch 54)
     - 56.9 dB
     - 53.6 dB
     - 57.3 dB
     - model
   * - SFDR, same tone
     - 56 dB
     - 64.6 dB
     - 58.6 dB
     - 67.2 dB
     - model
   * - Model against transistors, eight DC inputs
     - 1 LSB
     - 1
     - 0
     - 1
     - model and dc run of the same bench
   * - Model SNDR against transistors, 64-sample tone
     - 1 dB
     -
     - 3.04 dB (missed)
     -
     - tone bench
   * - INL, DNL (static sweep, best-fit line)
     -
     - 0.42, 0.81 LSB
     - 0.23, 0.44 LSB
     - 0.55, 0.75 LSB
     - model
   * - Gain error against 1.85 mV a code
     - reported
     - -0.10%
     - +0.43%
     - -0.63%
     - model
   * - Main comparator input noise (.noise estimate)
     -
     - 104 uV
     - 87 uV
     - 134 uV
     - transistors, model bench
   * - Total power, 2 MS/s, normal frames
     - 400 uW
     - 364.7 uW
     -
     -
     - transistors, power bench

The model's block parameters are nominal, so its SNDR is that of a die
without mismatch. The comparator noise is a ``.noise`` estimate over the input
pair's integration window, because ngspice has no periodic noise analysis.
The logic meets its own rows in the same run: no testbench failure, no output
unknown after reset, and on the routed block 4.00 ns of setup slack and
0.098 ns of hold slack at the worst of the slow and fast corners with a 5%
derate, with no routing violation. The power-down rows are in the Power-down
section.

Power
-----

Power at the typical corner comes from the power bench of the clean-clone CI
run of 90edb90, whose logic netlist carries the routed block's clock tree and
the clock gate on the clock pin. The converter runs over seven normal frames
with a near-Nyquist -1 dBFS tone, and the clock-gated logic's standard cells
run one normal frame on their own supply.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (uW)
   * - Main followers
     - 145.6
   * - Replica followers
     - 64.1
   * - Reference, mirrors and dividers
     - 21.3
   * - Comparators
     - 19.6
   * - CDAC and its drivers
     - 7.0
   * - Not assigned to a branch
     - -1.4
   * - Logic, clock-gated standard cells with the routed clock tree
     - 108.5
   * - Total
     - 364.7

Plots
-----

The plots are made by ``scripts/plots.py`` (``make plots``) from the model
bench's typical run of the same CI run. The layout pictures are made by the
layout scripts.

.. figure:: model_spectrum.png

   Output spectrum of the model at tt, 4096 samples, no window.

.. figure:: model_linearity.png

   DNL and INL of the model at tt.

.. figure:: follower_transfer.png

   Follower outputs and the sampled magnitude against the input, routing held,
   from the model bench's front deck at tt.

.. figure:: fs_swap_layout.png

   fs_swap as drawn.

.. figure:: fs_followers_layout.png

   fs_followers as drawn.

Known limits
------------

On the tone bench's 64 noiseless samples the model's SNDR is 3.04 dB above the
transistors' at slow and cold (CI run of 90edb90), against the 1 dB that its
row allows, and 5.0 and 3.6 dB below them at typical and at fast and hot (an
earlier version), although every model code lies within 1 LSB of the
transistors' at all three corners. Without noise
the offset estimate is a single DAC word, and the model places the offset
frame's magnitude within 0.15 of the next word at those two corners, so its
whole record sits up to a quarter LSB off the transistors' (tone runs of an
earlier version at each corner). In power-down the IP draws 5.8 uA at fast
and hot, against the 1 uA of its own row, 4.85 uA of it in the logic, whose
cells leak 4.07 uA there (see Power-down). The static
sweep at slow and cold converted 62 of its 64 levels, all within 0.64 LSB of a
sine fit; two of its chunks stopped with the timestep too small. The main comparator's offset moves with its common mode by up to
0.39 mV (worst of 30 samples at slow and cold), more than the quarter LSB the
design review allows.

# fagus-swap

fagus-swap is a 10-bit, 2 MS/s SAR ADC with its own input buffer, for the I and Q
baseband of a narrowband IoT receiver on IHP SG13G2. Buffer and converter share
one rail of 1.14 to 1.32 V over 0 to 85 C, and the input is 1.6 Vpp
differential around 0.6 V.

The buffer is a pair of deliberately unlike source followers. A StrongARM swap
comparator decides which input is higher, and CMOS switches route that input to
an NMOS follower and the lower one to a PMOS follower, so each follower covers
only half the range. Both followers have their body on their source (the NMOS
followers in isolated p-wells), so their gains nearly match and a fast input
common mode stays out of the magnitude. The swap comparator's gates leave the
inputs through series switches (fs_swapiso) about 3 ns into each strobe, so its
last strobe, held past the sampling edge, no longer pulls on the driver. The pair's level shift of about 0.8 V is cancelled in the
CDAC by a replica pair that drives a level-shift section of the same size as the
signal section. The replica gates sit on the input's own common mode (CMS),
sensed through about 310 kOhm a side, so the followers see the same gate common
mode in the offset frames, when their gates are tied to CMS, as in normal
frames. SWAP is the sign bit, the SAR resolves the magnitude in nine bits and a
half-LSB step, and the conversion control removes the residual offset measured
in the offset frames before it applies the sign. VCM, a tap of the reference
divider, is brought out as the target for the driver's common-mode loop.

```
 VINP, VINN ─┬─► fs_swap ── GN, GP ──► fs_followers ── FN, FP ──► fs_cdac ── TOPP, TOPN ──► fs_strongarm (main) ── CMP
             │     ▲ SWP     ▲ CMS        ▲ CMS      └─ RP, RN ──►   ▲                                            │
             ├─► fs_swapiso ─► fs_strongarm (swap)   fs_iref ── IBN, IBP, VCM (out), VCMT                         ▼
             └─► fs_cmsense ── CMS  ▲ CKS   CLK 64 MHz, RST_N, CAL, PD ──► fs_sar ── TRK SMP SHORT DAC[9:0] CKC ──► DOUT[9:0], DVALID, OVR
```

PD powers the whole IP down (fs_adc and fs_sar), and after it the converter
keeps its offset estimate, so the first code comes after eight discarded wake
frames. OVR marks codes beyond full scale. CAL and the release of RST_N and PD
pass two-flip-flop synchronizers.

The swap switches and the follower pair are drawn (`layout/`, below), and every
converter bench simulates them from their extraction. The other blocks are
schematics with estimated wire loads in `cells/fs_adc.spice`.

| fs_swap | fs_followers |
|---|---|
| ![fs_swap layout](doc/fs_swap_layout.png) | ![fs_followers layout](doc/fs_followers_layout.png) |

## Results

The figures below come from this version's fresh-clone CI run (`.ci/run` on
commit 90edb90, with `../shared` beside it and an empty HOME), unless a row
names another run. The follower pair and the swap switches come from their
extraction in every row, and the other blocks from their schematics with
estimated wire loads. The dc bench feeds VREF through 100 Ohm with 200 pF at
the pin, the network that the datasheet asks for. In that run every row was
met except the two in `signoff/pending`: the power-down current at fast and
hot, and the tone agreement at slow and cold, which was not yet listed there,
so the spec check ended in FAIL rather than OPEN.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Code error, eight DC inputs, late sign change and common-mode step, nominal | 2 LSB | 0.38 | | | dc, CI |
| The same, three mismatch samples | 4 LSB | 0.43 | 0.83 | 0.68 | dc, CI |
| Codes at +/-0.80 V against the fitted gain (own row) | 4 LSB | 1.31 | 0.67 | 1.14 | dc, CI |
| Residual pair offset, sigma of 30 samples | 5 mV (stretch 2.5) | 1.50 mV | | | offset, CI |
| Follower VGS + VDSAT at zero input | 0.54 V | | 0.518 | | headroom, CI |
| Follower settling | 0.5 LSB | 0.030 | 0.078 | 0.044 | settle, CI |
| Follower time constant (fs_followers, drawn, biased from fs_iref) | 2.2 ns | 1.51 | 1.72 | 1.30 | follower_tau, fs_followers configuration, CI |
| Swap kick's sampled excess (own row) | 0.1 LSB | 0.047 | 0.041 | 0.065 | kick deck in the model bench, CI |
| SNDR, -1 dBFS at 999.5 kHz (model) | 50 dB (stretch 54) | 56.93 | 53.64 | 57.28 | model, CI |
| SFDR, same tone (model) | 56 dB | 64.61 | 58.64 | 67.20 | model, CI |
| Model against the transistor dc run | 1 LSB | 1 | 0 | 1 | model, CI |
| Tone: model SNDR against transistors (own row) | 1 dB | 5.01 (earlier version) | 3.04 (missed) | 3.56 (earlier version) | tone bench, below |
| Reference start-up, fast and slow ramps | 2 us | 0.42 | 0.47 | 0.23 | startup, CI |
| Reference restart after supply dips (own row) | 2 us | 0.43 | 0.48 | 0.23 | dip, CI |
| Reference restart after PD and after a 5 ns PD pulse (own row) | 2 us | 0.49 | 0.70 | 0.39 | pd, CI |
| Supply and reference current in power-down, core and logic (own row) | 1 uA | 0.82 | 0.67 | 5.79 (missed) | pd, CI |
| The same, converter core alone (own row) | 1 uA | 0.019 | 0.002 | 0.94 | pd, CI |
| PD falling to the first DVALID (own row) | 4.55 us | 4.508 | | | wake, CI |
| Codes after PD against those before, 0.7 V (own row) | 2 LSB | 0 | | | wake, CI |
| Reference back within 1% after PD, whole converter (own row) | 2 us | 0.23 | | | wake, CI |
| Logic testbench failures, outputs unknown after reset | 0 | 0, 0 | | | logic, CI |
| Total power, 2 MS/s, normal frames | 400 uW | 364.7 | | | power, CI |
| Setup and hold slack, routing violations | 0 ns, 0 ns, 0 | 4.00, 0.098, 0 | | | flow, CI |

The overload bench (`make overload`, not in CI) converted full scale to the
rails on both signs at slow and cold and at fast and hot: the codes rise to
+/-453 and +/-451 and never wrap, and OVR is high from 0.80 V at slow and cold
and from 0.82 V at fast and hot, low at 0.78 V, and matches the code's own
test in every frame (runs of this version's benches and logic, the slow and
cold one after the deck's rail clamp was fixed).

In this run the ten dc runs, at every corner, reached their operating point by
gmin stepping, without ngspice's transient fallback.

In this run all four planted faults of the converter's configuration were
caught: a shorted reference resistor (headroom), DOUT written as SWAP then
nine bits (logic testbench), 16 unit capacitors missing from the MSB (model
SFDR at tt from the model's block decks alone), and the power-down clamp on
IBP drawn as an NMOS to VSS (the core's power-down current, 473 uA against
0.019 uA at tt on a patched copy). The shortened gate stub in the
fs_followers layout is caught by LVS in that block's own configuration,
which passed in this run.

The two drawn blocks' own rows run on their Magic extraction in their own
configurations, which also pass DRC and LVS.

Extracted beside schematic, for the two rows that the specification sets on
the extracted core: settling is 0.033 / 0.248 / 0.018 LSB on the extracted
core (CI run of 2062ab5) and 0.041 / 0.032 / 0.040 LSB on the schematic
(settle bench, nominal, tt / ss_cold / ff_hot, the schematic runs by `signoff sim ... settle --schematic`
without the GN and GP wire loads that the extraction now carries). The late
swap flip at slow and cold is where the drawn core's parasitics cost the most,
and half the row's margin is left there. The offset row has not been rerun on the schematic since the
common-mode sense was added, and its earlier schematic figure (1.62 mV) belongs
to the circuit without it.

Gain error against the nominal 1.85 mV LSB is +0.1% at the typical corner
(model_blocks at tt, after the CDAC's fixed caps were cut) and +0.43% at slow
and cold (model bench), reported and not judged.

Power broke down as follows at the typical corner in this version's CI run
(power bench, nominal, extracted core). The converter runs over seven normal
frames at 2 MS/s with a near-Nyquist -1 dBFS tone and the swap comparator
strobing, and the clock-gated logic's standard cells run one normal frame on
their own supply. The logic's netlist keeps the offset logic and its clock
gates, the clock gate on the clock pin, and the routed block's 24 clock
buffers and 222 fF of clock wire, which roughly doubled its power against the
53.7 uW of the earlier netlist without them.

| Block | Power (uW) |
|---|---|
| Main followers | 145.6 |
| Replica followers | 64.1 |
| Reference, mirrors and dividers | 21.3 |
| Comparators | 19.6 |
| CDAC and its drivers | 7.0 |
| Not assigned to a branch | -1.4 |
| Logic, clock-gated standard cells with the routed clock tree | 108.5 |
| Total | 364.7 |

The block currents are the supply-side branch currents of each block, so the
small rest that no branch measures (drivers and displacement currents) is
listed as it comes out.

### Model, logic and flow

The converter model (`model/`) follows the signal path of the architecture:
the follower pair's measured transfer, the input network's tracking delay by
routed level and direction, the swap decision at the last strobe with its
offset, the sampled excess of the swap strobes, the settling residue, the
CDAC thresholds, the main comparator's offset and noise, kT/C, and the offset
estimate, subtraction, complement and rounding exactly as `fs_sar` does them.
The model bench runs six short block decks at its corner, one after another:
the follower transfer (`model_front`), settling residues (`model_settle`),
both comparators with a `.noise` estimate of the main comparator's noise
(`model_comparator`), the CDAC thresholds with their real switches
(`model_cdac`), the kick deck's ten DC levels (`kick`), and ramps of 4 V/us
through the sampling edge (`model_track`). It reads the CDAC capacitors from
the netlist and makes one whole-converter dc run beside them, which stops
after the eight DC inputs. The model takes VREF as ideal, so that run feeds
VREF through the former 2 Ohm source, without the dc bench's reference
network. It then converts a 4096-sample coherent tone at
-1 dBFS in bin 2047 (999.5 kHz, noise seed 1) and the eight DC inputs. The
block parameters are nominal, so the model's SNDR is that of a die without
mismatch. The bench `model_blocks` runs the same model from the block decks
alone, without the dc run and the agreement figure, at the typical corner,
which is where the planted CDAC fault is simulated (row `sfdr_typ`). The
code-dependent part of the main comparator's trip point with floating top
plates (up to 0.6 mV, doc/failures.rst) is not in it.

The model's delay is measured from the input at the source to what the top
plates hold, so it counts the top-plate switches' opening after SMP. At slow
and cold it is 2.8 to 2.9 ns for a rising magnitude and 3.1 to 3.7 ns for a
falling one, longest near zero. The small-signal delay to the follower outputs
is about 5.9 ns there, and an earlier model that used it sat about 4 LSB off
the transistors near every zero crossing (doc/failures.rst).

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| INL, DNL (LSB, static sweep) | 0.89, 0.25 | 0.45, 0.56 | 0.27, 0.45 |
| Gain error against 1.85 mV a code (reported, not judged) | -0.73% | -0.21% | -1.68% |
| Main comparator noise, `.noise` estimate (uV) | 104 | 87 | 134 |
| Largest model-transistor difference (earlier run) | 0 | 1 (+/-4 mV and -0.35 V) | 1 (+/-0.70 V) |

The table's figures come from an earlier model run and were not refreshed.
In this version's CI run the agreement is 1, 0 and 1 LSB at tt, ss_cold and
ff_hot, so at tt and ff_hot it sits at the row's limit with no margin.

The step near magnitude 256 at the typical corner (design review, DR13) was
the swap comparator's kick at its last strobe, held high past the sampling
edge. The swap comparator's gates now leave the inputs through series switches
(`cells/fs_swapiso.spice`) about 3 ns into each strobe. What was left reached
the magnitude through IBN, because the main and replica followers answer a
step on that bias line differently, and it read 0.1006 LSB at slow and cold.
IBN now carries 4.8 pF, which brings the kick bench's excess to 0.037, 0.050
and 0.069 LSB at slow and cold, typical, and fast and hot (doc/failures.rst).

The static sweep (`make sweep`: the tone bench with its tone in bin 3,
94 kHz) converted 62 of its 64 levels at slow and cold, all within 0.64 LSB
of a sine fit (rms 0.32 LSB), so the step that the design review found
between 0.50 and 0.55 V is gone. Two of its chunks stopped with the timestep
too small in the conversion of their last sample, so the bench itself failed
(`signoff/pending`).

### Tone on transistors

The tone bench (`benches/tone.sp`, run by `scripts/tone_bench.sh`) checks the
model on a moving input. It puts a coherent -1 dBFS tone in bin 29 of 64
(906.25 kHz, phase 0.613 rad) through the whole converter on transistors, in
four chunks of sixteen samples that run side by side with the block decks,
each from its own settled start and two offset frames, with its tone switched
on after them. The model
converts the same sampling instants, noiseless, with the same frame history,
from its block decks run in the same bench, and takes nothing from the chunks
but the instants. Row `tone_agreement` asks for the two SNDR figures within
1 dB at slow and cold in CI, and `make tone` runs all three corners.

The slow and cold row comes from this version's CI run (90edb90), with the
previous version's figures (d7ca7b2) below it. The typical and
fast and hot rows come from tone benches run by hand on commit 0136434
(`signoff sim signoff/fagus_swap.toml tone --corner C --samples 0` with
`TONE_JOBS` set, what `make tone` adds), before the power-down devices and
the synchronizers, and were not rerun for this version; at slow and cold that
commit gave the same figures as this one. All are transistors on the
extracted swap switches and followers and the schematic of the rest,
noiseless.

| Corner | Transistors SNDR, SFDR (dB) | Model SNDR, SFDR (dB) | SNDR gap | Codes apart, rms and largest (LSB) |
|---|---|---|---|---|
| ss_cold | 53.32, 58.49 | 56.36, 60.73 | 3.04 dB (missed) | 0.66, 1 |
| ss_cold, d7ca7b2 | 53.67, 58.41 | 54.65, 59.65 | 0.98 dB | 0.68, 1 |
| tt | 58.61, 63.47 | 53.60, 56.07 | 5.01 dB | 0.64, 1 |
| ff_hot | 60.86, 66.19 | 57.30, 62.34 | 3.56 dB | 0.50, 1 |

Every model code is within 1 LSB of the transistors' at every corner. At slow
and cold the SNDR figures agreed within the row's 1 dB in the run of d7ca7b2,
and in this version's run the model reads 3.04 dB higher there with the codes
as close as before (rms 0.66 LSB), so a few codes moved. The swap kick's
excess is not the cause, since scaling it by 0 or 2.5 in the model changes no
code, and the parameter that moved them was not found (`signoff/pending`).
At typical and at fast and hot the model reads lower. Without noise the offset frames all give one
DAC word, so the offset estimate, and with it every code of the record, moves
by a quarter LSB with where the offset frame's magnitude falls in its half-LSB
bin. The model puts that point within 0.15 of the next word at typical and at
fast and hot, where a few tenths of a millivolt choose the word; against a
sine fit with a step at zero the model's step is 0.86 and 0.49 LSB there and
the transistors' 0.14 and -0.15 LSB (doc/failures.rst, `signoff/pending`).
Before the circuit changes, the same bench gave 51.53 dB on transistors at
slow and cold against the model's 57.07 dB.

The logic testbench (`benches/fs_sar_tb.sv`) answers every main comparator
strobe from a converter model in SystemVerilog reals and checks DOUT, DVALID
and the DAC word at every strobe, frame by frame, over both signs, r = -1 and
r = -60 at SWAP 0 and 1, every quarter-LSB offset fraction, saturation, CAL and
reset in the middle of a frame, and the discarded and offset frames. The reset
test (`benches/fs_sar_reset_tb.sv`) counts outputs that are unknown after
reset with unknown and random inputs. `flow/run_flow.py` takes the clock-gated
RTL through the kit's stock OpenROAD flow at 64 MHz (35% utilisation, repaired
at the slow and fast Liberty corners), and times the routed result with
OpenSTA, one corner loaded at a time, with a 5% derate.

### Common mode, modes and crossings

These runs are outside CI and were made at the typical corner, on the
extracted core, with the benches of an earlier version, before the power-down,
the synchronizers and the dc bench's reference network. They were not rerun
for this version.

| Run (`make modes`, tt) | What it shows | Result |
|---|---|---|
| dc at input common mode 0.58 V | DR8: offset frames see the input's own common mode | code error 1.40 LSB; +/-4 mV read +/-2 and +/-50 mV read +/-27, as at 0.60 V |
| dc at input common mode 0.62 V | the same, 20 mV above | code error 0.42 LSB; the same +/-4 mV and +/-50 mV codes |
| hold, +0.2 V for four frames | DR10: VCMT and the top plates at the last strobe | code +107 in all four frames; VCMT 0.651 to 0.646 V and the top plates 0.515 to 0.505 V at the last strobe |
| ramp, RST_N released halfway up a 1 us supply ramp | the discarded frames cover the start-up | first normal codes +376 and -376 at +/-0.7 V, the same as the dc bench's settled start |
| ramp, then inputs at the rails | overload and recovery | +1.2 V reads +452 and -1.2 V reads -452 (no wrap), and the next frames at +/-4 mV read +/-2 |

The block benches at the crossings of the specification's ranges that the
three signed-off corners do not reach are in `doc/crossings.rst`, and the main
comparator's figures down to 0.48 V are in `doc/comparator.rst`. No crossing
misses a row or a block budget. The PMOS follower's design target of 0.48 V
for VSG + VDSAT is missed at the crossings with slow cold devices, as at
ss_cold (0.517 V against the row's 0.54 V), and the main comparator's offset
moves with its common mode by more than the review allows in 8 of 30 samples
(`signoff/pending`).

### CPU time

Each bench's time for one run in this version's clean-clone CI run (90edb90),
with all eight cores busy: the run's wall time on its own core, from its
folder's file times, and where the bench prints it, each deck's CPU time.

| Bench | Runs in CI | Time of one run |
|---|---|---|
| dc | 10 | 21 to 28.6 min |
| model (dc deck beside the block decks) | 3 | 22.9 to 23.4 min (dc deck 17.0 to 17.2 min of CPU, block decks 12.3 to 12.7 min) |
| tone, slow and cold (four chunks and the block decks side by side) | 1 | 22.9 min (chunks 19.6 to 21.3 min of CPU each, block decks 13.6 min) |
| settle | 3 | 15.3 to 17.7 min |
| wake | 1 | 14.9 min |
| power (two decks side by side) | 1 | 21.9 min (converter 11.2 and logic 17.7 min of CPU) |
| model_blocks | 1, and once for the planted CDAC fault | 15.1 min |
| flow | 1 | 12.0 min |
| pd (two decks side by side) | 3 | 2.3 to 2.5 min (core deck 1.1 min, logic deck 1.7 to 1.8 min of CPU) |
| offset | 30 | 48 s to 1.2 min |
| startup, dip, headroom, logic | 8 | under 20 s |

The whole `.ci/run` took 87 minutes on 8 cores (5195 s): 73.7 minutes for the
spec check, 11.6 minutes for the faults, and the rest for the build, the
measurement tests and the two drawn blocks' configurations. That is far over the 30-minute aim
(`signoff/pending`). A converter microsecond costs about 0.8 minutes of CPU on
a quiet machine and about 2 with eight runs side by side, so most benches
above run past 8 minutes of one core only under CI's load. The logic power
deck took 17.7 minutes of CPU under load and was not timed on a quiet
machine. Outside CI, the cdac_dnl bench takes about 1.3 minutes of CPU a run
(nominal, three corners) and about 1.5 minutes a sample under load,
`make overload` about 20 minutes of one core for each of its two corners,
and the comparator bench at slow and cold 4.8 minutes nominal and about 4
minutes a mismatch sample under load, and the cdac bench 1.1 minutes. `make modes` and `make crossings` were
last measured on the machine of f59da3b's CI run (about 15 and 15 minutes).

## Use

The project needs `signoff`, the sign-off command installed on the design
machine, besides ngspice 45 with XSPICE and Icarus (for d_cosim), Icarus
Verilog, Yosys with read_slang, KLayout with the kit's PCells, Magic, Netgen
and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` prints a verdict as
its last line, and only `SIGNOFF PASS` is signed off. Until every row is met,
the run ends in `SIGNOFF OPEN` with the open items listed in `signoff/pending`.

Hold RST_N low until the supply is valid. Its release passes two flip-flops,
so the first frame starts at the third clock edge after RST_N rises. After
reset the converter discards eight frames while the bias settles, then averages
eight offset frames, so the first DVALID comes about 8.5 us after RST_N rises,
at the end of the seventeenth frame. CAL, seen at the edge that ends cycle 28
of a frame, repeats the offset frames (without the discarded ones) from the
frame after. Feed VREF through at most 100 Ohm with at least 200 pF at the pin
(or 1 kOhm with 1 nF), as the dc bench does (the datasheet's Reference
section). The clock may keep running while PD is high, because the logic
stops it at its own pin (the datasheet's Power-down section). A CAL during the discarded frames or an
offset frame other than the last is taken by the run under way. The driver should hold its output common
mode on VCM. The code-error row holds for an input common mode within 20 mV of
0.6 V at the typical corner (table above), and the headroom row leaves about
20 mV above 0.6 V at slow, 1.14 V and 0 C.

Two commands are all a new user needs on a fresh machine:

```
make dc      # builds the IP and converts the eight DC inputs at the typical corner
make test    # measurement tests, signoff run on each configuration, the open items
```

`.ci/run` installs what CI needs and calls `make test`. `make flow` runs the
conversion control alone through the stock OpenROAD flow. `make plots` redraws
the datasheet's plots from the model bench's typical run that `make test`
leaves (it needs matplotlib, which CI does not install). Six more targets
make the records that CI does not: `make tone` (the tone bench at all three
corners), `make overload` (full scale to the rails on both signs at slow and
cold and fast and hot, with OVR), `make sweep` (the same bench with a slow tone in bin 3, at slow and
cold and typical, as a static sweep of the transfer on transistors; not run for
this version), `make comparator` (the comparators at slow
and cold, nominal and with 30 samples), `make crossings` (each block's
shortest bench at the crossings) and `make modes` (the converter at input
common mode 0.58 V and 0.62 V, one input held for four frames, and reset
during the supply ramp with overload frames).

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block, and the top level `fs_adc` with its estimated wire loads |
| `layout/` | KLayout scripts that draw fs_swap and fs_followers from the kit's PCells |
| `rtl/fs_sar.sv` | conversion control, clock-gated |
| `benches/` | ngspice decks, one for each bench in the configurations |
| `measure/` | figures computed from what the decks write (code error, settling error, offset referral, power, the kick's excess, the tone record) |
| `model/` | converter model of one corner, run by `scripts/model_bench.sh` for the model and model_blocks benches |
| `flow/` | stock OpenROAD flow configuration and its script |
| `budget/budget.py` | noise and distortion budget against the SNDR row |
| `scripts/` | synthesis onto the kit's standard cells, the extracted netlists with each device's fingers merged back and the well junctions added, the model and tone benches' runs, and the datasheet's plots |
| `signoff/` | configurations (the converter, and each drawn block), the copy of the locked limits, the open items |
| `sweeps/` | the crossing corners for `make crossings` |
| `doc/` | datasheet, design review, design failures, comparator figures, crossings, plots and layout pictures |

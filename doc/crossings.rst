Corner crossings
================

CI signs the blocks off at three corners, tt, ss_cold (ss, 1.14 V, 0 C, wcs
passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). These move process,
supply, temperature and the passives together, so a block that depends on one
of them against another is never tried there. For example, the comparator is
slowest with slow devices and a low supply, but the signed-off slow corner is
also cold, and the CDAC's span follows the capacitors while everything around
it follows the transistors. The specification therefore asks that each block's
shortest bench is run once, outside CI, at the crossings of its ranges that the
three corners do not reach. Where a block misses its row or budget there, the
case is listed below and the circuit is left as it is.

Corners
-------

The seven crossings are defined in ``sweeps/crossings.toml`` on top of the
sign-off configuration. Every corner has VREF at 1.2 V, and the HBT corner
follows the resistors (no HBT is used).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - ss_hot
     - ss
     - 1.14
     - 85
     - wcs
     - wcs
   * - ff_hot_low
     - ff
     - 1.14
     - 85
     - bcs
     - bcs
   * - ff_cold_high
     - ff
     - 1.32
     - 0
     - bcs
     - bcs
   * - tt_passive_wcs
     - tt
     - 1.2
     - 27
     - wcs
     - wcs
   * - tt_passive_bcs
     - tt
     - 1.2
     - 27
     - bcs
     - bcs
   * - ss_cold_cap_bcs
     - ss
     - 1.14
     - 0
     - wcs
     - bcs
   * - ff_hot_cap_wcs
     - ff
     - 1.32
     - 85
     - bcs
     - wcs

Runs
----

Every figure below comes from the schematic of each block, with no mismatch,
simulated by ``signoff sim`` in the runs listed here. Each run had its own
``--out`` folder outside ``build/``, and the CPU time is user plus system time
of the whole command. The crossing columns of the comparator table come from
X2 and those of every other table from X1. Run S repeats the short benches at
the three signed-off corners, so that each crossing can be read against them.

.. list-table::
   :header-rows: 1
   :widths: 6 64 14

   * - Run
     - Command
     - CPU time
   * - X1
     - ``signoff sim sweeps/crossings.toml swap_ron headroom startup dip cdac
       --corner ss_hot,ff_hot_low,ff_cold_high,tt_passive_wcs,tt_passive_bcs,ss_cold_cap_bcs,ff_hot_cap_wcs
       --samples 0 -j 1``
     - 258 s
   * - X2
     - ``signoff sim sweeps/crossings.toml comparator --corner`` (the same
       seven) ``--samples 0 --schematic -j 1``
     - 675 s
   * - S
     - ``signoff sim signoff/fagus_swap.toml swap_ron headroom startup dip cdac
       --corner tt,ss_cold,ff_hot --samples 0 --schematic -j 1``
     - 117 s

The sign-off configuration now names a layout for fs_swap and fs_followers,
so ``--schematic`` is needed to keep them on their schematics. X1 read the
configuration before those entries were there, and its netlists show that it
used the schematics. ``make crossings`` runs the same benches as one command
into ``build/sweeps/crossings``, but without ``--schematic``, so it now takes
fs_swap and fs_followers from their extraction.

Swap switches (swap_ron)
------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot_low
     - ff_cold_high
     - tt_passive_wcs
     - tt_passive_bcs
     - ss_cold_cap_bcs
     - ff_hot_cap_wcs
     - Signed-off corners (S)
     - Budget
   * - Routing RON at 0.6 V (kOhm)
     - 0.81
     - 0.23
     - 0.12
     - 0.34
     - 0.34
     - 1.81
     - 0.11
     - 0.11 to 1.81
     - 3
   * - Tie RON to VCM (kOhm)
     - 3.24
     - 0.93
     - 0.48
     - 1.37
     - 1.37
     - 7.26
     - 0.44
     - 0.44 to 7.26
     -
   * - Open gate impedance at 1 Hz (GOhm)
     - 1.35
     - 0.93
     - 6.45
     - 22.0
     - 22.0
     - 99.5
     - 1.31
     - 1.31 to 97.8
     -
   * - Break-before-make gap, worst edge (ps)
     - 164
     - 98
     - 66
     - 112
     - 112
     - 166
     - 67
     - 67 to 166
     - more than 0
   * - SWP to gate routing delay (ns)
     - 0.82
     - 0.54
     - 0.41
     - 0.59
     - 0.59
     - 0.80
     - 0.43
     - 0.43 to 0.80
     - 1
   * - GN settling after an 83 mV flip, to 1 mV (ns)
     - 4.22
     - 3.65
     - 3.58
     - 3.94
     - 3.74
     - 4.16
     - 3.78
     - 3.60 to 4.39
     -

The RON budget is the architecture's (Blocks), and the gap and delay budgets
are those of the comparator and swap switch figures. These runs are on the
schematic with MIM stand-ins for the follower gates. On the extracted swap
switches, with the followers themselves as their load (swap_ron bench at the
signed-off corners, this version), the SWP to gate delay is 0.613, 0.848 and
0.433 ns at tt, ss_cold and ff_hot, within its 1 ns budget, and GN settles
after the flip in 9.35, 12.08 and 7.40 ns. The passive crossings
change only the MIM stand-ins for the follower gates, so they repeat the RON,
gap and delay of their transistor corner and move the settling a little. The
worst RON stays at slow and cold. The hot corners bring the open gate
impedance down to about 1 GOhm, which we take to be the leakage of the off
switches at 85 C.

Followers and reference (headroom)
----------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot_low
     - ff_cold_high
     - tt_passive_wcs
     - tt_passive_bcs
     - ss_cold_cap_bcs
     - ff_hot_cap_wcs
     - Signed-off corners (S)
     - Budget
   * - ``vgs_vdsat_v``, larger follower (V)
     - 0.480
     - 0.361
     - 0.391
     - 0.435
     - 0.444
     - 0.517
     - 0.356
     - 0.356 to 0.517
     - 0.54
   * - NMOS VGS + VDSAT (V)
     - 0.442
     - 0.361
     - 0.383
     - 0.413
     - 0.420
     - 0.470
     - 0.356
     - 0.356 to 0.470
     - 0.52 at slow, 1.14 V, 0 C
   * - PMOS VSG + VDSAT (V)
     - 0.480
     - 0.348
     - 0.391
     - 0.435
     - 0.444
     - 0.517
     - 0.350
     - 0.350 to 0.517
     - 0.48 at slow, 1.14 V, 0 C
   * - ``neg_error_mv`` at -RNEG (mV)
     - 0.40
     - 0.08
     - 0.10
     - 0.13
     - 0.14
     - 1.32
     - 0.08
     - 0.08 to 1.32
     -
   * - Main NMOS follower current (uA)
     - 56.3
     - 85.5
     - 60.4
     - 49.4
     - 59.9
     - 37.0
     - 87.5
     - 37.0 to 87.5
     -
   * - Main PMOS follower current (uA)
     - 55.2
     - 73.5
     - 57.2
     - 48.3
     - 59.1
     - 40.4
     - 75.9
     - 40.4 to 75.9
     -

The 0.54 V row is the specification's, and the two design targets are the
architecture's (Swap timing and range). Every crossing meets the row. Note that
ss_cold_cap_bcs is the operating point of ss_cold, because a DC bench sees the
resistors and not the capacitors, so its figures equal those of ss_cold. ss_hot
comes next (0.480 V for the PMOS follower), with its followers at about
56 uA against 37 to 40 uA when cold, and its -RNEG error stays at 0.40 mV.

Reference start-up and supply dips (startup, dip)
-------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot_low
     - ff_cold_high
     - tt_passive_wcs
     - tt_passive_bcs
     - ss_cold_cap_bcs
     - ff_hot_cap_wcs
     - Signed-off corners (S)
     - Budget
   * - ``startup.settle_us``, reference to 1% (us)
     - 0.97
     - 0.61
     - 0.64
     - 0.93
     - 0.68
     - 0.79
     - 0.75
     - 0.62 to 0.96
     - 2
   * - Followers' bias to 1% (us)
     - 0.87
     - 0.59
     - 0.60
     - 0.83
     - 0.62
     - 0.75
     - 0.69
     - 0.60 to 0.88
     -
   * - ``dip.restart_us``, after the dips (us)
     - 0.96
     - 0.61
     - 0.64
     - 0.92
     - 0.67
     - 0.79
     - 0.75
     - 0.63 to 0.93
     - 2
   * - Restart after the 0.6 V dip alone (us)
     - 0.65
     - 0.48
     - 0.59
     - 0.74
     - 0.50
     - 0.44
     - 0.67
     - 0.55 to 0.61
     -
   * - Reference supply current (uA)
     - 7.15
     - 9.20
     - 7.14
     - 6.17
     - 7.58
     - 5.45
     - 9.32
     - 5.45 to 9.32
     -
   * - Followers' supply current (uA)
     - 167
     - 238
     - 176
     - 147
     - 178
     - 116
     - 245
     - 116 to 245
     -

The start-up budget is the specification's row, and the dip budget is the
project's own supply_dip row. The reference starts at every crossing, and after
both dips it returns to the current it had before them. ss_hot is the slowest
case of all (0.97 us to start, 0.96 us after the dip to 0 V), slightly slower
than ss_cold. The start-up follows the passives as much as the transistors.
The wcs resistors and capacitors take tt from 0.79 us to 0.93 us, and the bcs
capacitors take ss_cold from 0.96 us to 0.79 us.

CDAC (cdac)
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot_low
     - ff_cold_high
     - tt_passive_wcs
     - tt_passive_bcs
     - ss_cold_cap_bcs
     - ff_hot_cap_wcs
     - Signed-off corners (S)
     - Budget
   * - Nine-bit span at the follower outputs (mV)
     - 848.5
     - 855.7
     - 855.3
     - 848.4
     - 855.4
     - 855.5
     - 848.3
     - 848.5 to 855.3
     - about 860
   * - LSB at the follower outputs (mV)
     - 1.660
     - 1.675
     - 1.674
     - 1.660
     - 1.674
     - 1.674
     - 1.660
     - 1.660 to 1.674
     -
   * - Code 0 at the follower outputs (mV)
     - -97.6
     - -101.4
     - -101.4
     - -97.6
     - -101.4
     - -101.3
     - -97.7
     - -97.6 to -101.4
     -
   * - Residue 15 ns after the largest step (LSB)
     - 0.004
     - 0.014
     - 0.005
     - 0.002
     - 0.001
     - 0.003
     - 0.011
     - 0.002 to 0.011
     -
   * - Top-plate common mode at code 170 (V)
     - 0.591
     - 0.594
     - 0.595
     - 0.592
     - 0.595
     - 0.594
     - 0.591
     - 0.591 to 0.594
     - 0.48 to 0.90
   * - Top-plate common mode at code 341 (V)
     - 0.798
     - 0.801
     - 0.803
     - 0.799
     - 0.802
     - 0.801
     - 0.799
     - 0.798 to 0.802
     - 0.48 to 0.90

The span and its budget are the architecture's (Blocks). The common-mode budget
is the range over which the comparator bench characterises the main
comparator. The span follows the capacitor corner and hardly the transistors
(848 mV with wcs capacitors, 852 mV typical, 855 mV with bcs), so the crossings
give the same two values as ss_cold and ff_hot. The top-plate common mode
stays within 0.11 V of the 0.70 V that this bench holds VCMT at. Note that the
bench feeds VCMT from an ideal source through 1 kOhm, so it cannot show the
droop of the real tap with the previous code. The comparator's figures at
0.48 V cover that case (see the comparator and swap switch figures).

Comparators (comparator)
------------------------

The bench holds both fs_strongarm sizes, the main comparator on top-plate
stand-ins and the swap comparator driving the swap switches. Decision times
are for 0.4 mV at the top plates (0.5 LSB) and 5 mV at the swap inputs, either
side of each trip point. The noise figure is a ``.noise`` estimate of the
input pair over its integration window, the worst of the four common-mode
levels, because ngspice has no periodic noise analysis. It leaves out the
latch phase.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot_low
     - ff_cold_high
     - tt_passive_wcs
     - tt_passive_bcs
     - ss_cold_cap_bcs
     - ff_hot_cap_wcs
     - Signed-off corners
     - Budget
   * - Main decision at 0.48 V (ns)
     - 3.02
     - 1.76
     - 1.46
     - 2.15
     - 2.03
     - 3.02
     - 1.66
     - 1.58 to 3.20
     - 5
   * - Main decision at 0.55 V (ns)
     - 2.61
     - 1.62
     - 1.25
     - 1.83
     - 1.74
     - 2.36
     - 1.49
     - 1.42 to 2.50
     - 5
   * - Main decision at 0.72 V (ns)
     - 2.30
     - 1.55
     - 1.05
     - 1.57
     - 1.50
     - 1.93
     - 1.32
     - 1.26 to 2.02
     - 5
   * - Main decision at 0.90 V (ns)
     - 2.43
     - 1.68
     - 1.05
     - 1.61
     - 1.55
     - 2.01
     - 1.33
     - 1.27 to 2.08
     - 5
   * - Main input noise, .noise estimate (uV)
     - 118
     - 137
     - 113
     - 109
     - 114
     - 99
     - 135
     - 95 to 140
     - 200
   * - Swap decision (ns)
     - 2.52
     - 1.68
     - 1.28
     - 1.78
     - 1.72
     - 2.19
     - 1.57
     - 1.53 to 2.25
     - 3
   * - Swap decision at full scale, 0.2 V against 1.0 V (ns)
     - 1.60
     - 1.14
     - 0.71
     - 1.06
     - 1.04
     - 1.33
     - 0.90
     - 0.88 to 1.36
     -
   * - Swap kick on the 5 kOhm inputs (mV)
     - 31.5
     - 44.4
     - 54.0
     - 41.8
     - 44.1
     - 36.4
     - 45.7
     - 34.4 to 48.1
     -
   * - Comparator power at 2 MS/s (uW)
     - 17.5
     - 19.7
     - 23.8
     - 19.8
     - 19.1
     - 15.9
     - 26.2
     - 16.6 to 25.4
     -

The budgets are the architecture's (Blocks). The signed-off column comes from
runs A and C of the comparator and swap switch figures. Without mismatch every
trip point lies within 0.05 mV of zero, so offsets are left to the mismatch
runs there. Every crossing meets its budgets. Above 0.5 V the hot slow corner
is the slow one. From 0.55 V up ss_hot decides later than ss_cold (2.61 ns
against 2.50 ns at 0.55 V, 2.43 ns against 2.08 ns at 0.90 V), and the swap comparator's
2.52 ns is the slowest of any corner (2.25 ns at ss_cold). We think the lower
mobility at 85 C sets the speed once the pair has gate drive to spare, while at
0.48 V the higher thresholds at 0 C leave the least drive, so ss_cold stays the
slowest there. The noise estimate is highest at the fast and hot corners, and
its worst case stays at ff_hot.

Cases that miss
---------------

No crossing misses a row or a budget of the specification or of the
architecture's block table. Two design targets are missed, and both are the
signed-off ss_cold case seen again at ss_cold_cap_bcs, whose DC operating point
is that of ss_cold:

- The PMOS follower's VSG + VDSAT is 0.517 V at ss_cold_cap_bcs, against the
  architecture's 0.48 V target (0.54 V row met). The PMOS follower was kept at
  320 um because a wider one rings after a swap flip (Design failures,
  Follower pair and reference).
- Because of it, the -RNEG point shows 1.32 mV of error at ss_cold_cap_bcs,
  against 0.08 to 0.40 mV at the other crossings. No row holds this figure.

Comparator and swap switch figures
==================================

``make comparator`` runs the comparator and swap_ron benches at the slow corner
(ss, 1.14 V, 0 C), nominal and with 30 mismatch samples. The figures below come
from the schematic. The ss_cold column and its sigmas are from the two
commands of ``make comparator``. The tt and ff_hot columns are from single
nominal runs of the same benches at those corners, and the tt sigmas from a
30-sample run at the typical corner. The main
comparator is measured at four top-plate common modes (bottom, low, mid and
high are 0.48, 0.55, 0.72 and 0.90 V). The noise figure is a ``.noise``
estimate over the integration window of the input pair, the worst of the four
levels, because ngspice has no periodic noise analysis, and it leaves out the
latch phase.

Each figure names the run that made it. The CPU time is user plus system time
of the whole command, and every run had its own ``--out`` folder outside
``build/``.

.. list-table::
   :header-rows: 1
   :widths: 6 64 14

   * - Run
     - Command
     - CPU time
   * - A
     - ``signoff sim signoff/fagus_swap.toml comparator swap_ron --corner ss_cold -j 1``
     - 119 s
   * - B
     - ``signoff sim signoff/fagus_swap.toml comparator --corner ss_cold --samples 30 --schematic -j 1``
     - 2965 s
   * - C
     - ``signoff sim signoff/fagus_swap.toml comparator --corner tt,ff_hot --samples 0 --schematic -j 1``
     - 169 s
   * - D
     - ``signoff sim signoff/fagus_swap.toml comparator --corner tt --samples 30 --schematic -j 1``
     - 3057 s
   * - S
     - ``signoff sim signoff/fagus_swap.toml swap_ron headroom startup dip cdac --corner tt,ss_cold,ff_hot --samples 0 --schematic -j 1``
     - 117 s

A and B are the two commands of ``make comparator``. The sign-off configuration
now names a layout for fs_swap, so B, C, D and S add ``--schematic`` to keep
the swap switches on their schematic. A read the configuration before that
entry was there, and its netlists are the schematics. As written, ``make
comparator`` now takes fs_swap from its extraction, which moves the swap
figures but not the main comparator's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
     - Runs
   * - Main decision time for 0.4 mV at 0.48 / 0.55 / 0.72 / 0.90 V common mode (ns)
     - 2.09 / 1.79 / 1.53 / 1.58
     - 3.20 / 2.50 / 2.02 / 2.08
     - 1.58 / 1.42 / 1.26 / 1.27
     - 5
     - C, A, C
   * - Main decision time sigma at 0.48 / 0.55 / 0.72 / 0.90 V (ps, 30 samples)
     - 12 / 10 / 11 / 12
     - 18 / 15 / 14 / 15
     -
     -
     - D, B
   * - Main input noise, .noise estimate (uV)
     - 112
     - 95
     - 140
     - 200
     - C, A, C
   * - Main offset sigma at 0.48 / 0.55 / 0.72 / 0.90 V (mV, 30 samples)
     - 1.30 / 1.32 / 1.38 / 1.60
     - 1.30 / 1.31 / 1.36 / 1.55
     -
     - 2.5
     - D, B
   * - Main offset move from 0.72 to 0.48 V, sigma / worst sample (mV, 30 samples)
     - 0.20 / 0.39
     - 0.19 / 0.39
     -
     - 0.2 (missed)
     - D, B
   * - Swap offset sigma at 0.6 / 1.0 V (mV, 30 samples)
     - 2.12 / 2.90
     - 2.05 / 2.91
     -
     - 3.5
     - D, B
   * - Swap decision time for 5 mV (ns)
     - 1.75
     - 2.25
     - 1.53
     - 3
     - C, A, C
   * - Swap kick on the 5 kOhm inputs (mV)
     - 43
     - 34
     - 48
     -
     - C, A, C
   * - Swap switch RON at 0.6 V (kOhm)
     - 0.34
     - 1.81
     - 0.11
     - 3
     - S, A, S
   * - Break-before-make gap, worst edge (ps)
     - 112
     - 166
     - 67
     - more than 0
     - S, A, S
   * - SWP to gate routing delay (ns)
     - 0.59
     - 0.80
     - 0.43
     - 1
     - S, A, S

The RON, gap and routing delay rows come from runs made before the swap
switches' request NORs were strengthened. After that change the routing delay
at slow and cold is 0.70 ns on the schematic, and 0.613, 0.848 and 0.433 ns at
tt, ss_cold and ff_hot on the extracted layout (swap_ron bench), while RON
did not move.

Without mismatch every main trip point lies within 0.04 mV of zero (the
bisection resolves 6 uV), so the nominal offsets are not listed. The swap
comparator's offset is not given at 0.2 V common mode, because its NMOS pair
is cut off there. A close decision always has both inputs near 0.6 V, and the
full-scale case of 0.2 V against 1.0 V resolves in 1.36 ns at slow and cold
(run A). The main comparator's offset sigma is largest at the typical corner
and 0.90 V, with 1.60 mV over 30 samples (run D) against 2.5 mV. An earlier
40-sample run at that point gave 2.0 mV. It is not among the runs listed here.

Real loads
----------

The comparator bench used to load GN and GP with 40 fF stand-ins for the
follower gates, and the CDAC bench its top plates with 20 fF for the main
comparator. Both now carry the real blocks: the swap switches drive the
followers, biased from fs_iref and loaded by one CDAC section each, and the
main comparator sits on the top plates, strobed on the converter's cycles.
Nominal runs at slow and cold on this version, with fs_swap and fs_followers
extracted, give the figures below (``signoff sim signoff/fagus_swap.toml
comparator --corner ss_cold --samples 0`` and the same for ``cdac``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Stand-ins (run A)
     - Real loads
     - Budget
   * - Swap decision time for 5 mV (ns)
     - 2.25
     - 2.58
     - 3
   * - Swap decision at full scale, 0.2 V against 1.0 V (ns)
     - 1.36
     - 1.39
     -
   * - Swap kick on the 5 kOhm inputs (mV)
     - 34
     - 26
     -
   * - Swap trip point without mismatch at 0.6 / 1.0 V (mV)
     - not listed
     - 0.53 / 1.38
     -
   * - Main decision time for 0.4 mV at 0.48 / 0.55 / 0.72 / 0.90 V (ns)
     - 3.20 / 2.50 / 2.02 / 2.08
     - 3.19 / 2.50 / 2.02 / 2.08
     - 5
   * - CDAC residue 15 ns after the largest step (LSB)
     -
     - 0.023
     -
   * - CDAC nine-bit span at the follower outputs (mV)
     -
     - 880.4
     -

With the real load the swap comparator trips 0.5 to 1.4 mV off zero without
mismatch. The stand-in runs did not list this figure. The 30-sample run at
slow and cold with the real load (``signoff sim signoff/fagus_swap.toml
comparator --corner ss_cold --samples 30 -j 1``, on the tree before the
followers' power-down switches) was stopped by its own time-out after 22
samples, and of the 20 that finished every figure, the swap trip points at
0.6 V spread with a sigma of 8.8 mV (three samples beyond the bisection's
+/-15 mV range), and at 1.0 V with 3.2 mV, against 2.05 and 2.91 mV with the
stand-ins (run B) and a 3.5 mV budget. The main comparator's offsets in the
same samples did not move (sigma 1.33 to 1.44 mV), and the swap decision took
2.59 ns on average. The cause of the swap spread has not been found. In
sample 4, whose search ran out of range, hand runs of single trials at
-10 and +10 mV (0.6 V common mode) show the bias line steady, and the
strobe pulling both comparator gates down by about 100 mV within 0.5 ns,
after which the pair decides the same way for both inputs, about 2.5 ns
into the strobe. The dc bench's mismatch samples, whose late sign-change frame
needs the swap decision, meet the code-error row. The item stands in
``signoff/pending``. The CDAC figures are the first from this bench with the
real comparator, so there is no stand-in column.

Common mode down to 0.48 V
--------------------------

VCMT droops with the previous code. The design review (DR10) puts the top
plates between about 0.49 V and 0.77 V at the strobes, with code 170 at slow
and cold the low end. An offset that moves over this range becomes an error
that depends on the code, and the complement turns it odd. The review takes a
quarter LSB as the limit. With about 0.44 V/V from the input to the top plates and an LSB
near 1.86 mV, that is about 0.2 mV at the top plates.

The nominal figures at ss_cold come from run A and the mismatch figures from
run B. A sample keeps its mismatch over the four levels, so the move is taken
within each sample, between its own trip points at 0.72 V and 0.48 V.

.. list-table::
   :header-rows: 1

   * - Figure at ss_cold
     - 0.48 V
     - 0.55 V
     - 0.72 V
     - 0.90 V
     - Run
   * - Nominal offset (mV)
     - -0.003
     - 0.003
     - 0.003
     - 0.003
     - A
   * - Offset sigma (mV)
     - 1.30
     - 1.31
     - 1.36
     - 1.55
     - B
   * - Offset move from 0.72 V, sigma (mV)
     - 0.19
     - 0.15
     -
     - 0.36
     - B
   * - Offset move from 0.72 V, worst sample (mV)
     - 0.39
     - 0.32
     -
     - 0.69
     - B
   * - Nominal decision time (ns)
     - 3.20
     - 2.50
     - 2.02
     - 2.08
     - A
   * - Decision time sigma (ps)
     - 18
     - 15
     - 14
     - 15
     - B
   * - Slowest sample's decision time (ns)
     - 3.23
     - 2.52
     - 2.04
     - 2.11
     - B

Without mismatch the offset does not move between 0.48 V and 0.72 V by more
than the bisection step (6 uV). With mismatch it moves by 0.19 mV sigma, and 8
of the 30 samples move by more than 0.2 mV. The worst (sample 22, from
-0.74 mV at 0.72 V to -0.34 mV at 0.48 V) moves by 0.39 mV, which is about half
an LSB at the input. The quarter-LSB criterion is therefore missed at
ss_cold. The review's remedy for this case is a lower VCMT tap impedance or a
VCMT charge held constant from frame to frame, and the circuit does not have
either yet. Eight sizing variants of the pair, the integration capacitors, the
latch and the tail are recorded in ``doc/failures.rst``, and none brings every
sample under the limit within the decision-time budget. Most of the move lies between 0.55 V
and 0.72 V, and little between 0.48 V and 0.55 V (0.04 mV sigma), so the
spread of the top-plate common mode over the codes matters more than its
lowest point. We think the current-factor mismatch of the input pair causes
it. Its share of the offset grows with the pair's overdrive, which rises with
the common mode, while the threshold share stays the same. Between 0.48 V and
0.90 V sample 22 moves by 1.07 mV, while sample 14, with the largest offset
(3.68 mV), moves by 0.05 mV.

The decision time meets its 5 ns budget at 0.48 V at every corner, and at
every crossing in the corner crossings, with 3.23 ns for the slowest
sample at ss_cold. The typical corner (run D) gives
the same picture, with a move of 0.20 mV sigma from 0.72 V to 0.48 V, 11 of 30
samples beyond 0.2 mV and 0.39 mV for the worst. Sample 22 is the worst at
both corners, so the move follows the device mismatch more than the corner.

Comparator and swap switch figures
==================================

``make comparator`` runs the comparator and swap_ron benches at the slow corner
(ss, 1.14 V, 0 C), nominal and with 30 mismatch samples. The figures below come
from the schematic. The ss_cold column and the offset sigmas are from the
comparator bench as ``make comparator`` runs it, recorded while the blocks were
designed. The tt and ff_hot columns are from single runs of the same benches at
those corners. The noise figure is a ``.noise`` estimate over the integration
window of the input pair, because ngspice has no periodic noise analysis, and
it leaves out the latch phase.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - Main decision time for 0.4 mV at 0.55 / 0.72 / 0.90 V common mode (ns)
     - 1.79 / 1.53 / 1.58
     - 2.50 / 2.02 / 2.08
     - 1.42 / 1.26 / 1.27
     - 5
   * - Main input noise, .noise estimate (uV)
     - 112
     - 95
     - 140
     - 200
   * - Main offset sigma at 0.55 / 0.72 / 0.90 V (mV, 30 samples)
     - 1.32 / 1.38 / 1.60
     - 1.31 / 1.36 / 1.55
     -
     - 2.5
   * - Swap offset sigma at 0.6 / 1.0 V (mV, 30 samples)
     - 2.12 / 2.90
     - 2.05 / 2.91
     -
     - 3.5
   * - Swap decision time for 5 mV (ns)
     - 1.75
     - 2.25
     - 1.53
     - 3
   * - Swap kick on the 5 kOhm inputs (mV)
     - 43
     - 34
     - 48
     -
   * - Swap switch RON at 0.6 V (kOhm)
     - 0.34
     - 1.81
     - 0.11
     - 3
   * - Break-before-make gap, worst edge (ps)
     - 112
     - 166
     - 67
     - more than 0
   * - SWP to gate routing delay (ns)
     - 0.59
     - 0.80
     - 0.43
     - 1

The swap comparator's offset is not given at 0.2 V common mode, because its
NMOS pair is cut off there. A close decision always has both inputs near
0.6 V, and the full-scale case of 0.2 V against 1.0 V resolves in 1.4 ns at
slow and cold. The main comparator's tightest margin is at the typical corner
and 0.90 V, where a 40-sample run gave 2.0 mV.

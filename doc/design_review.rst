Design review
=============

The plan in the architecture was reviewed before design work, by reviewers who
saw only the specification and the plan, and again later for two cases read from
the plan alone (R1, R2). The first converter on transistors was then reviewed
against the plan and the specification (DR8 to DR13), partly from reading and
partly from runs at the typical corner. The converter with its model, logic
and drawn core was reviewed a third time, with tone runs on transistors (DR14
to DR22). Each finding below has a failing case, a
fix and the test or run that covers it. Where that test belongs to a part that
is not built yet, the row says so and the part stands in ``signoff/pending``.

Two changes came from simulation between the two reviews and are described
under Design failures: VCM has a divider string of its own, and the last swap
strobe is held high through cycle 8 so that its reset kick falls after the input
switches open. The second review read the converter with both in place.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A near-Nyquist tone changes sign after the last swap strobe and is
       -40 mV at the sampling edge. With SWAP at 0 and ``r = -22``, writing
       SWAP then nine bits gives +490.
     - serious
     - ``r`` is signed with two fraction bits, ``DOUT = SWAP ? ~r : r`` over the
       whole word, rounded and saturated once (``rtl/fs_sar.sv``).
     - The dc bench's +/-4 mV inputs and its frame whose sign changes after
       the last swap strobe (rows ``code_error_typ`` and
       ``code_error_corners``), and the logic testbench's cases at ``r = -1``
       and ``r = -60`` with SWAP at 0 and 1 and its +30 mV to -40 mV frame
       (row ``logic_bench``). The planted fault ``dout_sign_from_swap``
       writes SWAP then nine bits and must fail ``logic_bench``.
   * - DR2
     - The first comparison was made at code 0, which is -RNEG and carries no
       information, so bit 0 never got a trial.
     - serious
     - The DAC holds the MSB trial (code 256) from cycle 1 while TRK is still
       high, and ten strobes run on cycles 10 to 28.
     - The dc bench (rows ``code_error_typ`` and ``code_error_corners``), and
       the logic testbench's check of the DAC word at every main comparator
       strobe (row ``logic_bench``).
   * - DR3
     - A swap flip at the last strobe steps FN - FP by 2|VD| (up to 167 mV) with
       12 ns left, about 2 LSB of residue at slow and cold with tau = 2.6 ns.
     - serious
     - Follower tau of at most 2.2 ns into CM at slow and cold, counting the
       wcs MIM corner and the follower's own CGS.
     - The settle bench's +/-83 mV flip at the last strobe, at every corner
       (row ``settling``).
   * - DR4
     - At 1.14 V a PMOS follower that just meets the 0.54 V bound puts its
       source in triode 55 mV below zero, on the samples that the range below
       zero exists for.
     - serious
     - Design targets of 0.48 V (PMOS) and 0.52 V (NMOS) for VGS + VDSAT at
       slow, 1.14 V and 0 C.
     - The headroom bench (row ``headroom``) and its second point at -RNEG with
       the routing held wrong, printed as ``headroom.neg_error_mv``.
   * - DR5
     - With the shorted CX halves floating, codes 341 and 170 move the main
       comparator's common mode by +0.28 V and -0.14 V.
     - major
     - The shorted CX halves go to VCMT during conversion.
     - The cdac bench's top-plate common mode at codes 170 and 341, and the
       comparator's decision time at both common-mode ends at slow and cold
       (``make comparator``, recorded in the datasheet).
   * - DR6
     - The offset estimate's error ``e`` becomes ``-e*sign(VD)``, whose third
       harmonic costs SFDR. A whole-code estimate fails the SFDR row.
     - major
     - Eight offset frames, a half-LSB step, two fraction bits through the
       subtraction and the complement, one rounding at DOUT.
     - The dc bench (the offset is the converter's own), the logic
       testbench's offset estimates at every quarter-LSB fraction with inputs
       swept through zero after each (row ``logic_bench``), and the model,
       which rounds its offset estimate as ``fs_sar`` does (rows ``sndr`` and
       ``sfdr``).
   * - DR7
     - The main comparator's offset was missing from the range below zero, and
       DC inputs near +/-0.8 V could clip.
     - minor
     - Main comparator offset sigma at most 2.5 mV at the top plates, offsets
       summed as RSS, at least 35 mV above full scale.
     - The dc bench's +/-0.70 V and +/-0.80 V inputs at every corner, and the
       comparator bench with mismatch (``make comparator``).
   * - R1
     - The user releases RST_N as the supply comes up. The reference may take
       2 us to start, so up to four of the eight offset frames convert with the
       followers unbiased, and the estimate is about half what it should be.
     - serious
     - Eight discarded frames (4 us) run after reset, before the offset frames.
       The README asks that RST_N stays low until the supply is valid.
     - The ramp bench (``make modes``), whose supply and reference rise from
       zero in 1 us with RST_N released halfway up, and whose first normal
       codes are compared with the settled start of the dc bench in the
       README. Rows ``startup`` and ``supply_dip``.
   * - R2
     - No row checked that the converter reaches its 1.6 Vpp full scale. A span
       5% short clips from 0.77 V on, and every row still passes.
     - serious
     - The dc bench converts +/-0.80 V as well, and the project's own row
       ``full_scale`` holds their codes to the gain fitted on the eight DC
       inputs.
     - Row ``full_scale`` at every corner.
   * - DR8
     - In an offset frame the follower gates sat on VCM, in a normal frame at
       the input's own common mode, so ``(gN - gP)(CMin - VCM)`` stayed in every
       magnitude. A driver 20 mV off VCM moved the +/-4 mV codes by about
       0.9 LSB, and at 0.65 V they read with the wrong sign.
     - serious
     - ``fs_cmsense`` senses the input common mode through about 310 kOhm a
       side and 4 pF (CMS). The replica gates and the offset-frame ties take
       CMS, and ``fs_adc`` brings VCM out as the driver's common-mode target.
     - ``make modes``: the dc bench at input common mode 0.58 V and 0.62 V at
       the typical corner, recorded in the README. The dc rows run at 0.60 V.
   * - DR9
     - The ungated logic clocked about 70 flip-flops every 64 MHz cycle, near
       100 uW, and the power bench measured a discarded frame with the swap
       comparator idle.
     - moderate
     - The logic's clocks are gated with the kit's clock-gating cell. The power
       bench runs the converter over normal frames with a near-Nyquist
       -1 dBFS tone and the logic's standard cells in a run of their own, and
       sums the two.
     - Row ``power`` (bench ``power``), with its breakdown in the README.
   * - DR10
     - VCMT droops with the previous code, and the top plates reach about
       0.49 V at slow and cold, below the 0.55 V at which the main comparator
       had been characterised.
     - moderate
     - The comparator bench covers 0.48 V. The offset moves by 0.19 mV sigma
       between 0.72 V and 0.48 V at slow and cold (30 samples), against a
       quarter LSB of about 0.2 mV, and 8 of the 30 samples move more (worst
       0.39 mV). Not fixed. The top plates' range comes from the switching, so
       a lower VCMT impedance does not reach it. A pair of twice the width
       gained only a quarter, and larger integration capacitors reach the
       5 ns decision budget before the worst sample is within the limit
       (Design failures). The item stands in ``signoff/pending``.
     - ``make comparator`` (nominal and 30 samples at slow and cold), and the
       hold bench (``make modes``), which holds +0.2 V for four frames and
       prints VCMT and the top-plate common mode at the last strobe. The dc
       bench prints both for every conversion.
   * - DR11
     - Every dc input held through the track window, so the negative-magnitude
       path (``r < 0``) was never taken, and the DR1 fault would pass every row.
     - moderate
     - The dc bench converts one frame that is +30 mV at the last swap strobe
       and -40 mV, flat, for the last 9 ns before the sampling edge. Its code
       (about -22) enters the code-error fit.
     - Rows ``code_error_typ`` and ``code_error_corners``.
   * - DR12
     - A whole-converter dc run took about 15 minutes of CPU, the locked rows
       need about a dozen, and CI took 55 minutes on 8 cores.
     - serious
     - The dc and hold benches start from the operating point with the logic
       built without discarded frames and run at the default tolerance with
       KLU, and the offset bench cuts each frame's conversion short. The follower
       pair and swap switches are simulated from their extraction with each
       device's fingers merged back into the schematic's instances. The power
       bench runs the logic's cells alone for one frame, beside the converter,
       and the settle and power benches run on KLU. The model bench's dc deck
       stops after the eight DC inputs, and the planted CDAC fault is simulated
       on the model from its block decks alone (``model_blocks``), so it needs
       no whole-converter run. The clean-clone CI run of 2062ab5 took 22.8
       minutes on 8 cores, with every dc run under 10 minutes. The same dc deck
       took 17 to 19 minutes a run in the CI run of f59da3b, so the wall time
       depends on the machine's speed and load.
     - The CI wall time and each bench's CPU time in the README.
   * - DR13
     - At the typical corner +0.35 V read 190 against 191.2 on the fitted line
       and +0.70 V read 383 against 382.4, a step of 0.8 to 2.8 LSB where the
       magnitude crosses 256.
     - moderate
     - Carried in the model, not fixed in the circuit. The model bench's CDAC
       run puts every bit weight within 0.01 LSB of the netlist's capacitor
       ratios and the MSB carry at 0.518 LSB, so the CDAC is not the cause. Its
       settle run shows the swap comparator's strobe at cycle 7 kicking the
       inputs, and the 5 kOhm inputs not recovering in the 15.6 ns left before
       sampling. The sampled magnitude then runs ahead of the static transfer
       by a growing amount above about 0.5 V (+1.3 mV at 0.70 V, +2.8 mV at
       0.80 V at the typical corner), which is the dc bench's residual pattern
       rather than a step at 256. It costs SFDR (62.0 dB with it, 78.6 dB
       without it, model at tt).
     - The model bench (rows ``sndr``, ``sfdr`` and ``model_agreement`` at every
       corner), which carries the measured excess and agrees with the dc
       codes within the row.

   * - DR14
     - A coherent -1 dBFS tone of 64 samples near Nyquist, noiseless, gave
       50.4 dB SNDR on transistors at slow and cold against the model's 57.0 dB
       at the same instants. The model was compared with the transistors only
       at the dc bench's eight inputs.
     - serious
     - The tone bench (``benches/tone.sp``, ``scripts/tone_bench.sh``) puts a
       64-sample tone in bin 29 (906.25 kHz, phase 0.613 rad) through the
       whole converter in four chunks side by side, and the model converts
       the same instants from its block decks alone. The model now takes the
       tracking delay at each sample's level and direction from ramps through
       the sampling edge, and the sampled excess from the kick run's ten
       levels. At slow and cold the two SNDR figures are 0.98 dB apart, with
       every model code within 1 LSB of the transistors'. At 64 noiseless
       samples the offset estimate is one DAC word, so the record moves with
       where the offset frame falls in its half-LSB bin, which the model
       places within 0.15 of the next word at typical and at fast and hot
       (``signoff/pending``, doc/failures.rst).
     - Row ``tone_agreement`` at slow and cold in CI, and ``make tone`` at
       the other two corners (README).
   * - DR15
     - The swap comparator's last strobe, held high past the sampling edge,
       pulled on the 5 kOhm inputs until the edge, so the sampled magnitude
       ran up to 1.9 LSB high near 0.6 V at slow and cold and 2.0 LSB near
       0.78 V at typical.
     - serious
     - ``fs_swapiso`` opens series switches between the inputs and the swap
       comparator's gates about 3 ns into each strobe and closes them when
       the strobe falls. The excess fell from 1.9 to 0.078 LSB at slow and
       cold and is below 0.05 LSB at the other corners (kick bench). After the
       CDAC's fixed caps were cut for the new follower gain it reads
       0.1008 LSB at 0.78 V at slow and cold, just over the row. Switches of
       half the width (0.1003 LSB) and switches opened before the strobe
       (0.0009 LSB, but the swap comparator then stalled at 0.6 V of common
       mode with its gates floating) were not kept. What was left came
       through IBN, which the sinks' drains couple to FN, so IBN now carries
       4.8 pF, and the excess is 0.037, 0.050 and 0.069 LSB at slow and cold,
       typical, and fast and hot (kick bench).
     - Row ``swap_kick`` (at most 0.1 LSB, every corner), from the kick deck
       that the model bench runs, with ten levels that are not dc inputs.
   * - DR16
     - A 50 mV common-mode step 200 ns before a sampling edge moved the code
       by about 2 LSB at typical, because body effect left gN near 0.86 against
       gP near 0.96. The dc bench's new frame read 2.04 LSB off the fit before
       the change.
     - serious
     - The NMOS followers, main and replica, sit in isolated p-wells with the
       body on the source (gN 0.939, gP 0.958 at typical). The fixed CDAC
       caps were cut by 26 units a half to keep the range above full scale.
     - The dc bench's frame 19 (+0.25 V with the input common mode stepped up
       by 50 mV 200 ns before its sampling edge), inside rows
       ``code_error_typ`` and ``code_error_corners``. The cmrr bench gives the
       datasheet's rejection against frequency.
   * - DR17
     - VREF comes through 2 Ohm with no decoupling in every bench, and the
       datasheet gives no requirement for the reference.
     - moderate
     - The whole converter ran behind 100 Ohm with 200 pF and behind 1 kOhm
       with 1 nF at typical and at slow and cold (code error at most 0.94 LSB),
       so no decoupling was added inside the IP. The datasheet states the
       requirement and the charge per conversion (1.1 to 1.5 pC within 3 ns
       of TRK falling, 23.4 ns before the first strobe), and the dc bench
       feeds VREF through 100 Ohm with 200 pF.
     - Rows ``code_error_typ``, ``code_error_corners`` and ``full_scale`` on
       the dc bench with that network.
   * - DR18
     - A CAL edge from another clock domain inside the setup window can leave
       a stale frame count and an estimate of 9/8 of the offset.
     - serious
     - CAL passes two flip-flops, and RST_N asserts at once and is released
       through two flip-flops, which also take PD into the logic.
     - Rows ``logic_bench`` (CAL, RST_N and PD at random phases within the
       cycle from a fixed seed, every frame after them checked) and
       ``logic_reset``, and the flow rows ``flow_setup``, ``flow_hold`` and
       ``flow_route``.
   * - DR19
     - The follower time-constant bench ran from an ideal 1.7 uA, and the
       extraction lacked the wells' junctions to their surroundings.
     - moderate
     - The bench takes its bias from fs_iref. The extracted fs_followers gets
       each well's junction from the kit's diode figures, with areas and
       perimeters traced in the GDS (``scripts/well_junctions.py``): 289 fF on
       FN and 135 fF on RN to VDD, 89 fF on FP and 50 fF on RP to VSS.
     - Row ``follower_tau`` (fs_followers configuration) and row
       ``settling``, both on that extraction.
   * - DR20
     - The model's kick excess was measured at 0.05, 0.35, 0.7 and 0.8 V, the
       dc bench's own inputs, and interpolated between them.
     - moderate
     - The model takes the sampled excess from the kick run's ten levels
       (0.1 to 0.78 V and -0.6 V), none of them a dc input.
     - Row ``model_agreement`` and the tone bench.
   * - DR21
     - Inputs at the rails read +/-452 with no flag, while full-scale codes
       are +/-511.
     - moderate
     - An output OVR, registered with DOUT, is high when the result lies
       beyond +/-432 codes (0.80 V at 1.85 mV a code). The datasheet states
       the codes in overload (about +/-452) and that OVR marks every input
       beyond 0.82 V.
     - Row ``logic_bench`` (OVR in every normal frame, codes within two of
       +/-432 on both signs) and the overload bench (``make overload``, slow
       and cold and fast and hot, codes monotonic without a wrap and OVR
       right at every level).
   * - DR22
     - Stand-in loads in the settle benches, the offset bench's timing, the
       logic's power netlist, and dc runs at fast and hot that reached their
       operating point only through the transient fallback.
     - moderate
     - The dc and tone decks hold both comparator latches, the top plates and
       the half-unit midpoints with ``.ic``, and every operating point at the
       three corners, nominal and with mismatch, converges by gmin stepping.
       The tone deck switches its tone on after the offset frames, at ngspice's
       default tolerance. The settle benches load the top plates with the main
       comparator itself, held in reset. The swap switches' benches carry the
       followers' gate load (the followers themselves, or 190 and 220 fF from
       an AC run of the extracted followers). The offset bench strobes and
       resets the swap comparator at the converter's times. The logic's power
       netlist keeps the offset logic and its clock gates and carries the
       routed block's clock buffers and clock wire. The comparator bench drives
       the swap switches into the followers themselves, and the CDAC bench
       loads its top plates with the main comparator, strobed as in the
       converter.
     - The dc and tone benches' logs (no transient operating point), rows
       ``settling``, ``offset_sigma`` and ``power``, the fs_swap
       configuration's rows, and the comparator and CDAC benches at slow and
       cold (the comparator and swap switch figures).

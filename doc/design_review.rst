Design review
=============

The plan in the architecture was reviewed before design work, by reviewers who
saw only the specification and the plan, and again later for two cases read from
the plan alone. Each finding below has a failing case, a fix and the test or run
that covers it. Where that test belongs to a part that is not built yet, the row
says so and the part stands in ``signoff/pending``.

Two changes came after the review, both from simulation and both described
under Design failures: VCM has a divider string of its own, and the last swap
strobe is held high through cycle 8 so that its reset kick falls after the input
switches open. Neither has had a review of its own yet.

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
     - The dc bench's +/-4 mV inputs (row ``code_error_typ``). The logic bench
       cases at ``r = -1`` and ``r = -60`` come with the logic testbench, which
       is pending.
   * - DR2
     - The first comparison was made at code 0, which is -RNEG and carries no
       information, so bit 0 never got a trial.
     - serious
     - The DAC holds the MSB trial (code 256) from cycle 1 while TRK is still
       high, and ten strobes run on cycles 10 to 28.
     - The dc bench (rows ``code_error_typ`` and ``code_error_corners``). The
       logic bench's check of the DAC word at each strobe is pending.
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
     - The dc bench (the offset is the converter's own). The model carrying
       ``e`` and the ``sfdr`` row are pending with the model.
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
     - The dc bench, which converts only after the discarded and offset frames
       from a reset at time zero, and the startup row. A bench that releases
       reset during the supply ramp is not written yet.
   * - R2
     - No row checked that the converter reaches its 1.6 Vpp full scale. A span
       5% short clips from 0.77 V on, and every row still passes.
     - serious
     - The dc bench converts +/-0.80 V as well, and the project's own row
       ``full_scale`` holds their codes to the gain fitted on the eight DC
       inputs.
     - Row ``full_scale`` at every corner.

Design failures
===============

Each note names the failure, its cause and the fix. Figures come from schematic
runs of the named bench unless a note says otherwise.

Follower pair and reference
---------------------------

PMOS follower too wide for the swap flip
   At slow and cold the PMOS threshold is near 0.5 V, and PSP's VDSAT never
   falls below about 0.1 V, so VSG + VDSAT of 0.48 V took 1280 um of
   minimum-length PMOS per follower. Its gate charge behind the 5 kOhm source
   and the swap switch rang with the output pole, and a +/-83 mV flip left
   4.5 mV of error 12 ns later (0.84 mV allowed). Error against width at slow
   and cold: 320 um 0.45 mV, 480 um 1.45 mV, 1280 um 4.5 mV. We use 320 um
   (eight 40 um units) and accept VSG + VDSAT of 0.517 V at slow and cold
   (headroom bench). That meets the specification's 0.54 V but not the 0.48 V
   design target, so the -RNEG point shows 1.3 mV of error there instead of
   0.35 mV.

NMOS beta multiplier spread twice over corners
   The kit's NMOS has a large weak-inversion DIBL (gds/Id near 1/V at 1 um), so
   the mirror device, at a larger VDS than its diode, ran at an effective ratio
   that moved with the corner. The core is now a PMOS beta multiplier, whose
   DIBL is small, over a cascoded NMOS mirror.

NMOS sink ratio still drifts
   The IBN diode sits at its own VGS while the sinks sit at FN, and the same DIBL
   moves their ratio from -4% to +21% over corners. A cascode leaves no room at
   slow and cold. The diode is 10% wider to centre the typical corner, and the
   drift stays.

Flattening the bias current made a second stable state
   An rppd across the PMOS diode flattened the current over temperature on
   paper, but the reference then had a stable low-current state that the
   start-up capacitor left it in. The branch was dropped, so the reference holds
   gm, and the follower current moves from 0.8 to 1.4 times its typical value.

Start-up measured on the wrong current
   Measured on the followers' bias, start-up took 2.0 to 2.4 us because that
   current waits for VCM behind its 15 pF decoupling. The startup row now
   follows the reference's own supply current (0.58 to 0.87 us), and the bench
   prints the followers' settling as ``bias_settle_us`` beside it.

NMOS followers in the substrate passed a fast common mode
   The NMOS followers sat in the substrate, so body effect put their gain near
   0.86 against the PMOS followers' 0.96, and (gN - gP) times any common-mode
   change faster than the common-mode sense reached the magnitude. The dc
   bench's frame with a 50 mV common-mode step 200 ns before its sampling edge
   read 2.04 LSB below the fitted line at the typical corner
   (``signoff sim ... dc --corner tt``, schematic blocks with the drawn core,
   before the change), which missed the 2 LSB code-error row. The NMOS
   followers, main and replica, now sit in isolated p-wells with the body on
   the source. gN is 0.939 and gP 0.958 at +0.35 V, and the common-mode
   rejection at 1 MHz went from 19 dB to 34 dB (cmrr bench, tt, extracted).

Higher follower gain narrowed the range around the code span
   With the NMOS followers in isolated p-wells the magnitude gain rose from
   0.890 to 0.933 V/V at the typical corner while the CDAC's span stayed, so
   the top code came at about +0.81 V of input instead of +0.84 V, and +/-0.80 V
   read +/-450 against a top of about 452 (dc bench, tt, nominal). The fixed
   caps XCS3P and XCS3N were cut by 26 units a half, which put the gain error
   back to +0.1% (model_blocks, tt) and the code-0 threshold at -104 mV of
   magnitude.

Level-shift strips that cannot match the section in area and perimeter
   Cutting a large fixed cap removes area but little perimeter, and the
   level-shift strips are already at the MIM's minimum width, so no set of
   strips has both the area and the perimeter of the new signal section. The
   strips are now sized for equal capacitance at the typical corner, which
   leaves CX within 0.04% of CM at the other capacitor corners (from the kit's
   1.5 fF/um2 area term scaled by the corner and its fixed 40 aF/um edge term).
   The rest of the level shift is a constant offset that the offset frames
   remove.

Isolation boxes that share a wall fail DRC
   Two isolbox PCells overlapping on one ring wall put their contact columns
   30 nm apart, because the PCell places them 15 nm off the wall's centre, and
   the merged contacts read as ContBar (CntB.a1, CntB.b). The boxes now abut,
   and an nBuLay rectangle bridges the 0.8 um notch that NBL.b forbids.

Kit junction models refused in the extracted netlist
   signoff matches the project's extraction against the schematic and refuses
   an isolbox instance that the schematic lacks ("isolbox: 4 in the layout, 0
   in the schematic"), and it does not know dpwdnw or ddnwpsub as instances.
   The well junctions therefore go in as capacitors at each net's typical
   reverse bias, computed from the same models' area and perimeter figures in
   the kit's diode library, with the areas and perimeters traced in the GDS.
   Their variation along the signal (about +/-5%) is not simulated.

Extraction step that needed its own output
   The follower configuration names the extraction with its well junctions as
   the netlist to simulate, and ``signoff extract`` checks that file, which a
   clean build does not have yet. The Makefile now extracts with that entry
   empty (``-D extracted=``).

CDAC
----

Operating point lost at the slow corner
   Decks holding fs_iref failed their operating point at slow and cold once the
   CDAC hung on VCMT, because gmin stepping does not find the high-impedance
   divider taps. Every deck with the reference sets ``.nodeset`` on VCM and VCMT
   at their nominal values.

Top-plate switch too small
   A first cut of 16 um PMOS and 4 um NMOS (about 830 Ohm at slow and cold) left
   the top plates 4.7 mV apart 12 ns after a late swap flip, about 15 mV at the
   follower outputs, because a bottom-plate step kicks the top plates and their
   charge returns only through this switch. It is now a 128 um PMOS with its
   well on VCMT (65 Ohm) and a 16 um NMOS, which leaves about 0.25 mV.

Track switches with a dead zone near 0.6 V
   CMOS gates driven from VDD conduct poorly near 0.6 V at slow and cold, which is
   where FN and FP both sit at full scale. The bottom-plate drivers run from
   VREF, and both sections are CMOS (FN 64 um NMOS and 16 um PMOS, FP 48 um NMOS
   and 96 um PMOS), 19 to 310 Ohm over the range at slow and cold. Their
   distortion, not their settling, sets the width: half the width costs about
   3 dB of SNDR in an estimate from RON alone.

Break-before-make gap too short
   With minimum-length delay inverters the gap was 0.2 ns at the typical corner
   and shrank at the fast corner. One pair of 0.5 um inverters in each request
   path gives 0.42 ns (fast and hot) to 0.54 ns (slow and cold).

Fixed-cap switches closing before the bit switches
   Driven straight from the convert enable, the fixed caps reached their rails
   before the bits, and floating bit nodes were coupled to -0.16 V. Their gates
   now go through one inverter, the same depth as the bit gates.

CX not equal to CM at the capacitor corners
   CX built from large squares has less edge than the unit array, and the edge
   capacitance does not follow the wcs and bcs corners, so CX and CM differed by
   0.3%, about 2.5 mV of level-shift residue. CX is now ten strips whose area and
   perimeter both equal those of one CM section.

Settle bench reference that skipped a conversion
   A reference copy that tracked through a skipped conversion kept VCM and VCMT
   15 to 24 mV away from the case copy and showed 1 to 2 mV of false error. Both
   copies now run the same frames in step, and the reference gets its final
   input one frame early.

DNL table without its reference network
   The datasheet gave the binary CDAC's DNL from the cdac_dnl bench, which
   feeds VREF through 2 Ohm without decoupling, and said that VREF must have
   recovered by the first main comparator strobe. Behind the 100 Ohm and
   200 pF that the datasheet asks for it has not: the droop in its reference
   table is still there at that strobe, so the MSB trial weighs less than the
   later trials and the search's 255 to 256 transition lies lower than the
   table. The project's benches missed it because only the dc bench feeds
   VREF through that network, and its eight DC inputs cannot resolve the step
   at one code. The datasheet now says which source the table holds for and
   what the droop left at the first strobe does. No project bench measures
   the DNL behind that network.

Converter
---------

No operating point for the whole converter
   The dc bench's operating point failed in every stepping method, because the
   CDAC's top plates float while SMP is low and the logic starts at zero. Every
   simulation now runs with ``rshunt=1e12``, a 1 TOhm path from each node to
   ground.

VCM pulled down by the top plates
   The first whole-converter run at the typical corner gave codes about 3 LSB
   short in magnitude at every small input (code error 3.2 LSB). The top plates
   come back from each conversion below VCMT and take about 0.6 pC from it when
   they reconnect, so VCMT settled 70 mV low, and VCM, a tap of the same string,
   followed it to 0.53 V. The offset frames tie all four follower gates to that
   VCM, but normal frames drive the main pair from the input at 0.6 V while the
   replicas stay on VCM, so the estimate missed the pair's gain difference times
   70 mV. VCM now has a divider string of its own, and VCM and the input common
   mode agree to a fraction of a millivolt.

Swap comparator kick at the sampling edge
   With VCM mended, a bench frame with swap strobes still sampled 1.8 mV more
   at the top plates (about 2 LSB of magnitude) than the same frame without
   them. The swap comparator's reset kicks both inputs by 40 to 75 mV, and the
   last reset came 7.8 ns before the sampling edge, too soon for the 5 kOhm
   source to recover. The last strobe is now held high through cycle 8, so its
   reset comes after TRK has opened the input switches. The difference fell to
   0.04 mV.

No operating point for the power bench
   With the conversion control as 485 standard cells of transistors, the power
   bench found no operating point at the typical corner. Gmin and source
   stepping failed, and the transient fallback ran for 45 minutes and then
   failed with the timestep too small. The bench is now two decks. The converter
   runs with the logic through d_cosim, and the clock-gated logic's cells run
   alone on their own supply for one frame, where the operating point converges
   with the reset held low. The command bench adds the two.

PMOS branch currents with the wrong sign
   PSP gives a PMOS's terminal currents with the sign of an NMOS, so a PMOS
   source at VDD reads negative, and the first power breakdown had negative
   follower and reference shares. The power deck negates the PMOS source
   currents, and the measurement fails on any negative branch.

Planted faults that the rows did not see
   Two candidate slips were tried before the planted fault was chosen, and both
   passed every row. With the main PMOS follower's well on VDD in place of its
   source, FP sits within 40 mV of VDD, so body effect moved the headroom by only
   14 mV. With the start-up capacitor on VDD in place of VSS, the reference still
   started in 0.74 us at the typical corner.

Swap comparator kick at the last strobe
   The dc codes above 256 read up to 0.8 LSB off a straight line at the
   typical corner, which looked like a step in the CDAC. The model bench's
   CDAC run found the bit weights right to 0.01 LSB. The cause is the swap
   comparator's strobe at cycle 7, whose kick on the 5 kOhm inputs has not died
   out 15.6 ns later at the sampling edge and grows with the input, so large
   inputs sample up to 2.8 mV high. The settle bench cannot show it, because
   its reference front end sees the same kick. It is carried in the model, and
   the circuit is unchanged. An isolating stage ahead of the swap comparator's
   gates is the likely fix.

Main comparator trip point with floating top plates
   With the top plates floating, as in conversion, the main comparator trips
   near -0.31 mV at the typical corner, where the comparator bench's 500 Ohm
   sources find about zero, and in the CDAC run near-threshold decisions moved
   by up to 0.6 mV with the codes before them. The constant part is removed by
   the offset estimate. The code-dependent part is not in the model and its
   cause was not found.

Swap comparator kick while its last strobe is held
   The kick bench put the sampled excess from the swap strobes at 1.87 LSB at
   0.6 V at slow and cold and 1.97 LSB at 0.78 V at typical (``signoff sim ...
   kick``, before the change). With the last strobe held high through cycle 8,
   the pair drain on the lower input's side discharges in weak inversion once
   that input is below the pair's threshold, and it draws about 1 uA more
   through the 5 kOhm source up to the sampling edge, which holds that input
   about 4 mV low. The swap comparator's gates now leave the inputs through
   series switches about 3 ns into each strobe (fs_swapiso), and the excess is
   below 0.08 LSB at every level and corner on that circuit.

The kick's excess back at the row's limit after the CDAC change
   Cutting the CDAC's fixed caps for the new follower gain put the kick's
   largest excess at slow and cold at 0.1008 LSB, at 0.78 V, against the
   0.1 LSB row and 0.078 LSB before (model bench at ss_cold, kick deck). Input
   switches of half the width gave 0.1003 LSB at the same level, while tt and
   ff_hot stayed below 0.052 LSB, so what is left at the top of the range does
   not come through the switches. Not fixed. Opening the switches earlier in
   the strobe is the next thing to try, with the swap decision checked at its
   slowest.

Where the kick's excess at slow and cold comes from
   A kick run at slow and cold that saved every node of both front ends
   (a copy of the kick deck, by hand, on the netlist of the model bench at
   ss_cold) shows the strobed front end's high input pulled 92 mV down 1.6 ns
   after the last strobe rises, through the closed switches, and back within
   0.02 mV at the sampling edge. What reaches the magnitude goes round: the
   follower output FN falls 47 mV, couples through the sinks' drains into
   IBN (-2.8 mV), and the replica followers, which share IBN and drive a
   lighter load, are still recovering at the edge (RN +0.30 mV, RP -0.13 mV
   against the unstrobed front end), so the magnitude reads -0.17 mV at
   0.78 V. A copy of the kick deck with the swap comparator's pair at 20 um
   gave the same numbers to 1e-9, because the deck's continuation line
   already sets the swap comparator's own sizes (32 um, 0.4 um); the run is
   void, not a finding.

Swap comparator isolated before its strobe (third attempt at the kick)
   fs_swapiso was redrawn to open the switches as CKS rises and to strobe the
   comparator from a copy of CKS delayed by about 0.3 ns, so that the kick
   stays on the held gates; the switches closed only after the comparator had
   reset. On the kick deck at slow and cold the excess fell from 0.1008 to
   0.0009 LSB at every level. But with the gates floating, the tail's fall
   pulls both gates down by about 0.3 V at 0.6 V of common mode, and the
   comparator bench at slow and cold found no trip point between -15 and
   +15 mV at 0.6 V: the pair starved and the latch had not decided 7 ns into
   the strobe (it did decide at 1.0 V). A pair of a quarter of the area kicks
   a quarter as much but doubles the swap offset's sigma (2.1 / 2.9 mV today
   against a 3.5 mV budget). A sampled copy of the input on a capacitor of a
   few hundred fF would hold the gates up, but its tracking through the
   switches would take about 5 ns against the 7.8 ns reset half-cycle. Not
   kept; fs_swapiso opens its switches 3 ns into the strobe as before, and
   the row stays open at 0.1008 LSB after three attempts.

The kick's path through the sinks' bias line (fourth attempt at the kick)
   Holding both bias lines on an ideal 1 nF (a diagnostic run on a short copy
   of the kick deck, frames 7 and 8 only) left -0.041 mV at 0.78 V at slow
   and cold, against -0.136 mV with the 0.6 pF MIM on each line, so most of
   what reached the magnitude came through IBN and IBP. Three remedies were
   tried in fs_iref. 2.4 pF on both lines brought slow and cold from 0.1006
   to 0.0687 LSB but raised typical from 0.050 to 0.064 LSB and fast and hot
   from 0.052 to 0.060 LSB, and slowed the start-up at slow and cold from
   0.45 to 1.03 us. The IBP capacitor alone made typical worse (-0.118 mV at
   0.1 V against -0.087 mV), because IBP's kick partly cancelled the front
   end's own overshoot there, while IBN's alone made it better. 100 kOhm of
   poly between each diode and its line gave -0.110 mV on the short deck,
   weaker than the capacitors. IBN now carries 4.8 pF (3200 um2) and IBP
   keeps 0.6 pF. The kick on IBN falls from -2.54 to -0.80 mV, and the row
   reads 0.037, 0.050 and 0.069 LSB at slow and cold, typical, and fast and
   hot (kick bench on transistors, extracted followers and swap switches).
   Fast and hot rose from 0.062 LSB, and the start-up stays within 0.47 us.

Tone agreement lost at slow and cold
   In the clean-clone CI run of 90edb90 the tone bench at slow and cold gave
   53.32 / 58.49 dB on transistors and 56.36 / 60.73 dB from the model at the
   same instants, a 3.04 dB SNDR gap against the row's 1 dB (0.98 dB in the
   run of d7ca7b2, with 53.67 / 58.41 and 54.65 / 59.65 dB). The swap kick is
   not the cause: the model rerun on the same run folder with the kick
   deck's excess scaled by 0 and by 2.5 gives exactly the same codes and
   56.36 dB, because the excess stays below 0.1 LSB. Every model code is
   still within 1 LSB of the transistors' (rms 0.66 LSB, 0.68 before), so the
   SNDR figures of a 64-sample noiseless record move by decibels when a few
   codes change with the block parameters, as the open item on the tone's
   sample count says. Which parameter moved the model's codes was not
   found. Not fixed. The row stands in ``signoff/pending``.

Tone bench over its CPU budget
   A chunk of eight samples after eight offset frames took 15.6 to 18.1
   minutes of CPU at slow and cold with ``reltol=3e-4``, 137 core-minutes for
   the bench. Two offset frames (a build of the logic for the tone bench; the
   product keeps eight) and the tone switched on after them, at ngspice's
   default tolerance, brought a chunk to about 11.5 minutes with all cores
   busy, about 100 core-minutes in all. The moving input costs about twice as
   much per microsecond as the dc bench's held inputs.

Sixty-four samples too few to compare SNDR to a decibel
   At typical and at fast and hot every model code lies within 1 LSB of the
   transistors' on the tone bench, yet the 64-sample SNDR differs by 5.0 and
   3.6 dB, the model below the transistors. Near an ideal quantizer a few
   codes one LSB apart move so short a record by several decibels. Not fixed,
   because four times the samples does not fit in CI.

   Reading the records against a sine fit with a step at zero (the
   magnitude's offset, fitted with the sine) shows where the codes part. The
   transistors' step is 0.14 LSB at typical, 0.38 at slow and cold and -0.15
   at fast and hot; the model's is 0.86, 0.28 and 0.49 (tone runs of
   1956ff1's circuit, model recomputed in each run folder). Without noise the
   offset frames all give one DAC word, so the offset estimate is that word,
   quantized to half an LSB, and every code of the record moves with where
   the offset frame's magnitude falls inside its half-LSB bin. The model puts
   it at 0.885 of the bin at typical and 0.863 at fast and hot, within
   0.15 of the next word, where a few tenths of a millivolt between the
   model's and the transistors' offset-frame magnitude choose the word; at
   slow and cold it sits at 0.37. The dc runs show the same step: at
   +/-0.004 V the model reads +/-3 and the transistors +/-2 at typical and at
   fast and hot. A record that dithers the offset estimate, or a model that
   takes the offset frame's sampled magnitude from a block run to a tenth of a
   millivolt, would take this step out of the comparison; neither is built.

One tracking delay for every level
   The model took the input network's tracking delay as the mean of three
   levels. The delay falls from 5.33 ns just below zero to 5.01 ns at 0.78 V at
   the typical corner (model_front, nine levels), so near Nyquist a level-
   dependent error of up to 1.4 mV was missing. The model now takes the delay
   at each sample's routed level, which lowered its SFDR at tt from 62.0 to
   60.3 dB before the circuit changes (model_blocks, tt).

The model's tracking delay left out the top-plate switches
   The model took its tracking delay from a small-signal run of the front end
   (5.6 to 6.3 ns at slow and cold), measured from the input to the follower
   outputs, while what the converter samples is what the top plates hold when
   their switches open, about 2.5 ns after SMP falls at slow and cold. On the
   tone bench the transistor codes sat 3.4 ns behind the tone and the model's
   5.9 ns, so about 4 LSB apart near the zero crossings, and the SNDR agreed
   within 2.7 dB only because the two errors happened to be of a size. The
   model now takes its delay from a block run of ramps at 4 V/us through the
   sampling edge (model_track), 2.8 to 3.7 ns at slow and cold. A falling routed
   magnitude lags about 0.35 ns more than a rising one, because each follower's
   current source alone pulls its output back, and the delay grows toward zero,
   where the swap switches are weakest. With the delay by routed level and
   direction the model's codes are within 1 LSB of the transistors' on every
   sample of the slow and cold tone run, and the SNDR gap fell to 1.08 dB.

The dc runs at fast and hot found their operating point only through the transient fallback
   Before the first frame TRK and SMP are low, so the CDAC top plates and
   half-unit midpoints float on leakage and the 1 TOhm shunts. The nodesets on
   the comparator latches did not hold once gmin stepping started, and the
   nominal run came out with the main latch balanced at 0.72 V. Under mismatch
   at ff_hot, gmin and source stepping then failed. The dc and tone decks now
   hold both latches and those nodes with ``.ic`` at VCMT's nominal level, and
   every nominal and mismatch operating point at the three corners converges
   by gmin stepping, with the ff_hot codes unchanged.

A tone chunk stopped with the timestep too small at slow and cold
   At ``reltol=1e-3`` a moving input stopped the converter at 334.75 ns, during
   a main comparator strobe in the first offset frame, while the latch started
   to regenerate. Raising the iteration limit did not help, while ``reltol``
   5e-4 and 3e-4 ran through, so the tone deck took 3e-4 at first. The cause
   inside the models was not found. Once the tone was switched on only after
   the offset frames, the deck went back to ngspice's default 1e-3, at which
   every chunk of bin 29 has run through at the three corners since.

A sweep chunk stopped with the timestep too small at slow and cold
   The static sweep (the tone bench with its tone in bin 3, four chunks of
   sixteen samples) ran at slow and cold. Chunks 1 and 3, whose inputs are
   each other's negatives, both stopped at 8.678 us with the timestep too
   small, in the conversion of their last sample, so the bench failed. The 62
   codes that were converted lie within 0.64 LSB of a sine fit (rms 0.32 LSB),
   so the transfer has no step left; the step of about 1.6 LSB between 0.50
   and 0.55 V that the design review found is gone. Not fixed: the stop
   depends on where a main comparator strobe falls, as in the dc bench's two
   offset frames above, and no option change was tried.

Power-down
----------

Follower sinks that leak in power-down at fast and hot
   With IBN clamped to VSS, each 40u/1u NMOS sink of the followers still leaks
   0.44 to 0.53 uA at VGS = 0 at ff and 85 C, because at L = 1 um the kit's lv
   NMOS leaks about 13 nA/um there, more than at L = 0.13 um. The twelve sinks
   give 6.0 uA, so the core draws 7.19 uA in power-down at fast and hot against
   1 uA (pd bench), and clamping the bias lines cannot remove it. A PMOS header
   (ten 30u/0.3u devices) feeding fs_iref and fs_followers from a switched
   rail brought it to 0.84 uA, but it drops 2.1 to 3.7 mV off the PMOS sources'
   22.5 mV of room at slow and cold, and in normal frames its rail's ripple
   moved the reference core's current by 1.8%, so the reference never settled
   within 1% in the wake bench (5.06 us). It was not kept. The row stays unmet
   in ``signoff/pending``.

Follower gates pulled to the rails in power-down
   A breakdown of the core's 7.19 uA at fast and hot (hand runs of the pd
   deck with a 0 V meter on each block, extracted followers) put 6.43 uA in
   the followers (0.55 uA in each of the eight main NMOS sinks and 0.445 uA
   in each of the four replica sinks) and about 0.76 uA in everything else.
   Three changes in private copies of fs_swap were tried. GN pulled to VSS
   left 3.66 uA, because FN then settles only 18 mV above VSS and the
   follower still passes 0.11 uA with 1.3 V across it. GN and CMS both pulled
   to VSS, which turns the replicas off too, left 2.47 uA, and each input then
   feeds about 2.1 uA into fs_cmsense. GP pulled to VDD as well saved
   nothing, because GP then leaks into the inputs through the routing
   switches. None was kept. A PMOS header on the NMOS followers' drains and
   an NMOS footer on the PMOS followers' drains, both off in power-down,
   reached 0.96 uA in the same hand runs.

Follower drain switches that slowed the swap flip
   The header and footer on the followers' drains are now in fs_followers,
   opened by PD, and the core draws 0.019, 0.002 and 0.94 uA in power-down
   at typical, slow and cold, and fast and hot (pd bench, extracted layout).
   At 20u/0.13u for the header and 10u/0.13u for the footer (drops of 7 and
   4 mV at slow and cold) they took the settle bench's flip error from 0.052
   to 0.106 LSB on the extraction. Decoupling their nets did not help, since
   the error follows the switches' resistance. At L = 0.26 um the PMOS leaks
   a third as much per W/L, so the header is now 80u/0.26u and the footer
   20u/0.13u (3 and 2 mV), with the same leakage, and the settle row reads
   0.078 LSB at slow and cold. Of the rise from 0.023 LSB, about half comes
   from the IBN capacitor and the swap drivers and half from the switches
   (settle runs with and without them on the same tree). The followers' cell
   grew from 5680 to 8690 um2, because each switch has a row of its own.

A planted power-down fault that signoff could not credit
   The planted fault that draws the IBP clamp as an NMOS to VSS turns every
   PMOS follower source fully on in power-down (5502 uA against 0.19 uA at
   tt). It was aimed at ``pd_current_core``, which already fails at fast and
   hot without it, so the faults check of the clean-clone CI run of d7ca7b2
   failed with "fails without the fault too". With the switches on the
   followers' drains the row is met at every corner, and the fault still
   reads 473 uA at tt (pd bench on a patched copy of this version), now
   through the IBP diode and the misdrawn clamp, because the footer blocks
   the PMOS followers' path.

Slow restart after power-down
   The start-up's charging device (2u/0.5u) lifted START at about 70 nA once
   the core ran, so the kick stayed on for over a microsecond and the reference
   reached its 1% band 1.53 us after PD fell at slow and cold. Power-up had the
   same tail (0.98 us). A device of 8u brings the restart to 0.62 us, the
   start-up to 0.45 us and the dip restart to 0.47 us at slow and cold.

Power-down clamps that leaked in normal operation
   The first clamps on VC (0.5u/0.5u) and on IBN (1u/0.3u) lowered the sink
   current by 0.4% at fast and hot through their leakage. Minimum devices
   (0.3u/0.13u) move it by less than 0.05%.

Balanced latches in the power-down operating point
   Without ``.ic`` on the comparator latches the pd bench's operating point
   left them balanced, drawing 42 uA of crowbar current. The bench holds both
   latches with ``.ic``, as the dc bench does.

The clock tree toggled delay buffers in power-down
   The stock clock-tree synthesis balanced the ungated branches against the
   gated ones with 25 sg13g2_buf_8 delay buffers on clk and the core clock,
   built the tree from buf_8 and buf_16, and added dummy loads. All of them
   see every clock edge, in power-down too, so the logic drew 65.2 uA there at
   the typical corner (pd_logic deck). ``-delay_buffer_derate 0`` had no
   effect. The flow now builds the tree with ``-no_insertion_delay
   -dont_use_dummy_load`` from buf_4 alone, which cuts the clock buffers from
   54 to 24 and the current in power-down to 10.6 uA, with the hold repair
   covering the skew (setup 4.31 ns, hold 0.099 ns, flow run of this
   version). The logic still misses the power-down row, as ``signoff/pending``
   records.

The clock pin still toggled the synchronizer in power-down
   With the tree rebuilt, the 10.6 uA that was left came from the edges that
   still reached the reset and power-down synchronizer, the core clock gate
   and the three root buffers. A second latch clock gate now sits on the
   clock pin itself, enabled while PD is low or the synchronizer still shows
   the core awake, so it closes once the core has taken its last edge and
   opens again when PD falls. The logic then draws 0.80 uA at the typical
   corner, 0.67 uA at slow and cold and 4.85 uA at fast and hot with the
   clock running at the pin (pd bench, this version's logic with the routed
   tree of its own flow run), where 4.07 uA of the last figure is the cells'
   leakage. The logic testbench finds no failure with PD at random phases.

Power-down that could reach the logic near a clock edge
   Taken straight into the core's registers, a PD edge near the end of cycle
   30 could leave the offset sum half loaded, so the kept estimate would be
   wrong after the wake frames. PD reaches the core only through the
   synchronizer that also releases reset, and the pin itself only masks the
   analog controls and DVALID at once.

Overload deck drove one input past the rail
   The first overload runs clamped VINP at VDD but not VINN, so at slow and
   cold the two negative levels at the rails put VINN up to 60 mV above the
   1.14 V supply. Both inputs are now clamped between VSS and VDD. The codes
   had already saturated there (-453), so only the record moved.

Layout and extraction
---------------------

pSD gaps between PMOS units
   Each PMOS PCell draws its own pSD, so follower units placed 0.6 um apart
   left 0.24 um gaps of pSD, under the 0.31 um minimum (pSD.b). One pSD
   rectangle now covers each well island or row.

Gate contacts past the end of the gate bar
   The 0.16 um gate contacts sit centred on 0.13 um and 0.2 um fingers, and at
   the outermost fingers they overhung a poly bar that ended at the finger edge
   (Cnt.d, Cnt.g). The bar now runs 0.17 um past the outer finger centres.

Swap routing that loaded one input more
   In the first swap layout each track ran only as far as its own net's
   connections, and the GN tie column sat beside a VINP column, so GN saw
   8.55 fF to VINP but 6.61 fF to VINN. A routing-dependent load becomes an
   offset that changes sign with SWAP. The array's nets now have fixed rows,
   the input and gate-line pairs span the whole array, and the ties face the
   routing gates with VCM, which leaves 7.49 and 7.50 fF.

One device for each finger
   Magic extracts one transistor for each finger, so the 48 follower devices
   came back as 424 and the 52 swap devices as 78. Every converter run slowed
   down in proportion, and the headroom bench, which reads each current
   source's saturation voltage by instance name, found no devices at all.
   ``scripts/merge_fingers.py`` gives each group of parallel fingers back to
   the schematic's instances on the same nets, with the extracted junction
   areas shared by width, and the converter simulates that netlist.

Benches
-------

Offset frames cut short at the wrong length
   The offset bench was shortened from two 500 ns frames to two frames 200 ns
   apart. The swap strobes run on their own 15.625 ns grid, so in the second
   frame a strobe rose 4 ns before the sampling edge instead of 7 ns, its kick
   on the 5 kOhm inputs was still there when the top plates opened, and the
   gain read 15% low. The frames are now 13 cycles (203.125 ns) apart, and the
   bench gives the same residual offsets as the 500 ns version to within
   3 uV over four samples at the typical corner.

Truncation tolerance put back for the converter runs
   ngspice lowers the truncation tolerance to 1 in any deck with XSPICE
   bridges, which roughly doubles the time points of a whole-converter run.
   Setting it back to 7 (``set xtrtol=7``) made the run 1.7 times faster, but
   at the default relative tolerance three of four runs stopped with the
   timestep too small about 1.4 ns after a main comparator strobe. The
   converter decks leave it unset and run at the default relative tolerance
   with KLU, which gave the same codes as 1e-4 at the typical corner.

Two offset frames in the dc bench
   The dc bench's eight offset frames are alike in a noiseless transient run,
   so a build of the logic with two was tried to cut the run by a third. At the
   typical corner it stopped with the timestep too small at a main comparator
   strobe of the late sign-change frame, where the eight-frame run, whose
   strobes fall at other times, had converged at every corner and sample. The
   bench keeps the product's eight offset frames.

   Tried again on the circuit with fs_swapiso and the isolated wells (7 us in
   place of 10 us): at the typical corner the nominal run and its three
   mismatch samples gave the same codes as the eight-frame deck (code error
   0.3995 LSB), but at slow and cold the first mismatch sample stopped with
   the timestep too small at 1.897 us, a main comparator strobe, so the
   bench keeps its eight offset frames again.

Main comparator offset that moves with the common mode
   The top plates reach 0.48 V at slow and cold, and between 0.72 V and
   0.48 V the main comparator's offset moves by 0.19 mV sigma over 30 samples,
   with 8 samples beyond the quarter LSB (about 0.2 mV) that the design review
   allows. The nominal offset does not move. An input pair of twice the width
   (200 um) moved it by 0.106 mV sigma against 0.138 mV over the same 15
   samples, about what the doubled area alone gives, and slowed the decision
   at 0.48 V from 3.2 ns to 3.8 ns. A wider pair alone cannot bring the worst
   samples under the limit, so the comparator was left as it is and the item
   stays open.

   Four more variants were run over the same 30 samples at slow and cold
   (``make comparator``'s mismatch command on a copy of the tree). Larger
   integration capacitors helped most, because part of the move is the latch's
   offset referred through an integration gain that changes with the common
   mode: 8.5 um squares gave 0.152 mV sigma (worst 0.32 mV, 7 samples over)
   with the decision at 0.48 V slowed from 3.2 to 4.1 ns, and 10 um squares
   0.137 mV (worst 0.30 mV, 6 over) at 4.8 ns, against the 5 ns budget. A
   latch of twice the length changed nothing (0.190 mV), and a tail of twice
   the width made it worse (0.233 mV), because the pair then leaves weak
   inversion at the high end. Bringing the worst sample under 0.2 mV this way
   would need capacitors that break the decision-time budget, so the
   comparator keeps its sizes.

   Since a wider tail made it worse, three weaker tails were run the same way
   (``signoff sim ... comparator --corner ss_cold --samples 30 --schematic``
   on a copy of the tree). A tail of half the width (1 um) gave 0.119 mV
   sigma, with the worst sample at 0.234 mV and 3 of 30 over, but slowed the
   decision at 0.48 V to 4.85 ns at most, 0.15 ns inside the 5 ns budget at
   slow and cold and likely over it at the slow, hot crossing. A tail of twice
   the length (1 um) gave 0.133 mV (worst 0.270 mV, 6 over) at 4.54 ns. A
   quarter-width tail (0.5 um) did not decide within the bench's window at
   all. None brings every sample under the quarter LSB, and the best one gives
   up almost all of the decision-time margin, so the comparator keeps its
   sizes.

No operating point for one offset sample
   With the common-mode sense in place and the core extracted, sample 24 of
   the offset bench's 30 found no operating point: gmin stepping, source
   stepping and the transient fallback all failed, and the row had no figure.
   The bench now runs on KLU, which solves the operating point of all 30
   samples at the same tolerance.

   Later, with fs_swapiso and the isolated wells, sample 6 of 30 at the
   typical corner found no operating point in the clean-clone CI run of
   0136434, the same way, and the spec check failed without a figure for the
   row. The top plates and half-unit midpoints float on leakage before TRK
   first rises, as in the dc bench. The offset bench now holds them and both
   comparator latches with ``.ic`` at VCMT's nominal level, as the dc bench
   does, and all 30 samples ran (1.68 mV sigma; ``signoff sim ... offset
   --corner tt --samples 30`` on 900faf4).

Slower swap flips with the followers' real gate load
   The swap switches' bench stood 40 fF in for each follower gate. With the
   followers themselves on GN and GP (about 0.2 pF above their bandwidth),
   fed through 5 kOhm and the switch, a flip settles in 9.44, 12.21 and
   7.45 ns at typical, slow and cold, and fast and hot, against 4.14, 4.83 and
   3.81 ns before (swap_ron bench). The settle row still holds (0.014 LSB at
   slow and cold, with the late flip), so no fix was needed.

Stronger gate drivers that did not shorten a swap flip
   On the extracted swap switches the SWP to gate delay at slow and cold was
   1.025 ns against its 1 ns budget. A last driver stage of twice the width
   saved 2 ps, and a first stage of twice the width cost 48 ps, because most
   of the delay was in the request NORs: crs fell 0.21 ns after swapb through
   its 0.3u pull-down, and that slow edge cost the next inverter another
   0.18 ns. The SWP and swapb pull-downs are now 0.6u and SWP's inverter is
   twice the minimum, which gives 0.613, 0.848 and 0.433 ns at typical, slow
   and cold, and fast and hot (swap_ron bench, extracted layout, followers
   as load). The settle row moves from 0.014 to 0.023 LSB at slow and cold,
   and the kick's excess does not move.

The offset bench's mean moved with the converter's timing
   With the last swap strobe held through cycle 8 and reset at the start of
   cycle 9, as in the converter, the mean residual offset moved from -1.85 to
   +0.68 mV over the 30 samples, because the held strobe's reset kicks at
   another instant. The sigma is 1.668 mV against 1.597 mV with the old
   timing, both from 30-sample offset runs of this version.

The reference's burst is larger and slower than planned
   The design review put the charge drawn when TRK falls at 0.9 to 1.05 pC in
   under a nanosecond. The dc deck's VREF current gives 1.1 to 1.5 pC, of
   which 90% has come within 1.9 ns at fast and hot and 2.9 ns at slow and
   cold. The datasheet's requirement is taken from these runs.

CI time
-------

CI over 30 minutes
   The code-error rows need ten whole-converter dc runs (the typical corner,
   and three samples at each of the three corners), and each one was about
   16 minutes of one core at 13 us, so CI took 55 minutes on 8 cores. Three
   attempts were made. First, the dc bench starts from the operating point
   with the logic built without discarded frames (9.5 us), runs at the default
   relative tolerance with KLU and steps of at most 2 ns, and gives the same
   codes at the typical corner as at 1e-4. That leaves 11.7 minutes of CPU on
   an idle machine and 15 to 17 minutes with all eight cores busy, and the
   offset bench went from about 2.75 to about 1 minute a sample. Second, the
   truncation tolerance put back to 7, and third, two offset frames, are the
   two notes above, and both stopped with the timestep too small. The ten dc
   runs still fill two rounds of the eight cores, so CI stays over its aim and
   the item stands in ``signoff/pending``.


Timestep too small while the main latch regenerates
   The dc deck with two offset frames and the truncation tolerance at 7
   stops at the typical corner at 3.866 us every time, 1.2 ns into a main
   comparator strobe, after Gear steps of up to 308 ps through the
   integration phase (hand runs, one thread, this version's cells before
   the power-down switches). CMP stays below 8 mV in that decision, so no
   bridge event is involved. The stop is the same with the default sparse
   solver, with 100 iterations a step and with XSPICE's input limiting off.
   The trapezoidal method runs through with a 7.16 LSB code error, and
   first-order Gear crashes ngspice. The main comparator alone, with its
   inputs replayed from the stopping run, runs through 200 strobes, so the
   stop needs something outside it, and its cause is still open. At slow and
   cold and at fast and hot the same deck ran through 2.2 times faster, but
   moved codes by up to 3 LSB (code error 1.87 and 1.57 LSB against 0.94 and
   0.55 LSB with the deck as it is), so neither setting is used.

Looser charge, truncation and voltage tolerances
   Profiling a 2 us run at the typical corner showed 87% of its CPU in device
   evaluation (about 370 PSP transistors, 3.3 ms an iteration), so only fewer
   time points could help. Three more settings were run over the whole dc
   bench and compared code by code with the CI run of the same sample. The
   charge tolerance at 1e-12 (2.5 times faster) moved codes by up to 31 LSB,
   and at 1e-13 (1.5 times faster) by up to 12 LSB at the typical corner. The
   truncation tolerance back at 7 (1.6 times faster) stopped the typical and
   slow-cold runs with the timestep too small, as before, and moved codes by
   up to 2 LSB in the first fast-hot sample. A voltage tolerance of 1e-5 or
   1e-4 saved no time at all. The converter decks keep ngspice's default
   tolerances at a relative tolerance of 1e-3.

Model runs and the model fault on top
   The model bench makes its own whole-converter dc run at each corner, and
   its planted fault reruns it at every corner after the spec check, so CI
   took 68.3 minutes on a clean clone (41 minutes for the spec check and
   26 for the faults). The dc bench's truncation and charge tolerances cannot
   be loosened (above), so the item stays in ``signoff/pending``.

Where a converter run spends its time points
   A 1 us run at the typical corner (the dc deck cut short) takes about 80
   accepted time points a clock cycle. A cycle without a strobe takes 30,
   because each analog edge, the clock's two among them, is a breakpoint after
   which ngspice restarts the step at a tenth of the 100 ps ramp. A cycle with
   a main comparator strobe takes about 135. Four more attempts at fewer time
   points were run on copies of the dc deck and none was kept.

   - The truncation tolerance at 3 (about 1.25 times faster over the whole dc
     deck) moved five codes at the typical corner by 1 LSB (code error 0.80 to
     0.90 LSB, full scale 0.74 to 1.51 LSB) and one at fast and hot.
   - The clock generated as digital events, by a Verilog delay loop around
     fs_sar in d_cosim or by XSPICE's digital oscillator, took 19% to 23% fewer
     time points. But ngspice then steps back over clock edges that Icarus has
     already taken (Icarus reports a time reversal after rejected steps), so
     the logic could act on a comparator output that ngspice later withdrew.
     The oscillator alone also left the clock unknown until its first edge, so
     the clock gates never opened in the first frame.
   - Clock ramps of 1 ns and 2 ns saved 2% to 5% of the time points and moved
     the logic's edges by up to 0.7 ns, because the bridge reads the clock only
     at time points.
   - A Gear order above 2 left the time points unchanged.
   - The trapezoidal method in place of Gear (the whole dc deck at the
     typical corner, by hand, side by side with the same deck on Gear) took
     1128 s of CPU against 1418 s, 20% less, but moved two codes by 1 LSB
     (-0.04 V from -22 to -21 and -0.80 V from -433 to -432), so the code
     error went from 0.38 to 0.64 LSB and the full-scale error from 0.13 to
     0.85 LSB. Neither run is known to be the right one, so the decks stay
     on Gear.

Settling and power benches on KLU
   The settle and power benches ran on ngspice's default sparse solver. On KLU
   at the same tolerance the settle bench gives 0.2476 LSB at slow and cold
   (0.2470 before) in 4.9 minutes of CPU on a partly loaded machine, where the
   last CI run took 10 to 11 minutes a corner. The power bench's converter
   deck gives the same 305.4 uW and the same breakdown in 4.8 minutes of CPU.
   Looser tolerance was also tried on the settle bench. At 1e-3 it took 3.1
   minutes but lowered the slow-cold figure to 0.213 LSB, so the bench keeps
   1e-4.

Model fault without the whole-converter run
   The planted CDAC fault was simulated on the sfdr row, so it reran the model
   bench, whole-converter run included, at all three corners after the spec
   check, and the faults took 26 minutes. Simulated on a copy of the sfdr row
   at the typical corner alone, it still took 7.3 minutes (clean-clone CI run of
   caf6c5d, 30.6 minutes in all), because the whole-converter run is most of
   the model bench. That run serves only the model's agreement with the
   transistors, and a slip in a block moves both sides of it alike. The
   fault is now simulated on ``sfdr_typ``, which takes the SFDR of the same
   model from its block decks alone (bench ``model_blocks``, about 70 s at the
   typical corner), where the fault reads 41.6 dB against 56 dB. The model
   bench's own dc deck also stops at 8 us, after the eight DC inputs that the
   model is compared on, with the same figures as the full deck.

   With these changes the clean-clone CI run of 2062ab5 took 22.8 minutes on
   8 cores (21.1 for the spec check, 1.1 for the faults). Its dc runs took 8
   to 10 minutes each, where the same deck took 17 to 19 minutes in the run of
   f59da3b, so part of the gain comes from the machine, on which the same
   runs went about twice as fast.

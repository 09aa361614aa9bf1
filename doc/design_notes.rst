Design notes
============

Each failure met while designing weldsm is kept here with its cause and its fix. Figures are
schematic simulations through ``signoff sim`` unless a note says otherwise.

Sizing tables
-------------

Ragged gm/ID rows for long PMOS at the slow corner
   The first tables showed ID/W near 1e-9 uA/um and VGS near 0 V for sg13_lv_pmos at L = 2 and
   4 um at the slow corner. Leakage makes gm/ID rise and fall again near VGS = 0, and the search
   took the first crossing from below. The search now runs down from the highest VGS and stops
   where gm/ID starts to rise again, so only the inversion side is read.

Clock generator
---------------

Runt first phase after a release while CLK is high
   The first phi1 started 9 ns after pd fell and was 185 ns wide. The pin gate idles with its
   output low, so a release while CLK is high raised it at once, and the enable latch passed
   the release in the same instant. The latch input now arrives through a 1 ns rppd and
   cap_cmim delay supplied from VDDSW, which also waits for VDDSW. After a release 10 ns after a
   CLK rise the first phi1 starts 383 ns later (typical), full width.

Phase pulses as VDDSW comes up
   The first delay cell was an inverter, an RC and an inverter. Its capacitor starts at 0 V when
   VDDSW rises, so its output pulsed high for about 8 ns at every release, and phi1d and phic
   with it. Two inverters now precede the RC, so the capacitor is low whenever the input is low.
   The largest phase excursion before the first phi1 is 4 mV (typical) and 28 mV (slow).

Power-down leakage
   The first cut drew 121 nA at the fast corner, 87 nA of it in a header of 2 x 100 um and the
   rest in always-on gates with one short off device each. Every always-on gate now has a series
   device that is off in power-down, the delay cell runs from VDDSW and the header is 2 x 32 um
   with a 26 pF PMOS decoupling capacitor on VDDSW for the edge currents. clockgen draws 10.5 nA
   and the header 28 nA at the fast corner.

Bias and VCMO
-------------

No stacking through the stiff VCMO divider
   The stiff divider had one PMOS switch at the top and one NMOS at the bottom and leaked 10 nA at
   the fast corner. A PMOS and an NMOS in series through a resistor string give neither device a
   reverse gate bias, so the smaller single leakage flows. Each side is now a stack of two
   devices of its own type (3.7 nA).

Sink switch above a long device
   A 2 um switch above the long 10 um ibias1 sink leaked 4 nA at the fast corner, because the
   long device holds the node between them near 0 V and the switch sees the whole supply. The
   switches are 0.5 um and 0.3 um.

VCMO error of the stiff divider
   The switch resistances of the two types do not track, so the stiff divider sits 3.9 mV low at
   typical, 6.5 mV low at slow and 5.8 mV high at fast. The NMOS stack width centres the spread.

Start-up needs the fast-start path
   With xstart held off the core started at typical through leakage after 0.5 us and stayed dead
   at slow (0.1 nA after 3 us). With it the bias settles in 40 to 65 ns at every corner, and
   xstart then carries under 0.01% of the bias current.

Short PMOS leak more than longer ones
   At the fast corner an off sg13_lv_pmos leaks 3.2 nA/um at L = 0.13 um, 0.72 nA/um at 0.2 um
   and 0.13 nA/um at 1 um, while NMOS leak more when long (3.7 and 23 nA/um at 0.13 and 1 um).
   A header of two PMOS at L = 0.25 um would leak about half as much for the same drop. The
   header keeps minimum length for now.

OTAs and integrators
--------------------

Folded cascode gain with short CMFB sinks
   A plain folded cascode whose current sinks were all under CMFB (L = 0.5 um at 4 uA/um) reached
   48 dB, because the sinks' 15 kOhm set the folding-node impedance. Cascoded sinks and an
   L = 2 um input pair brought OTA1 to 64 to 71 dB over the corners.

Flicker noise of the CMFB sinks
   With the whole folding current in L = 0.5 um sinks the .noise estimate of OTA1 was 39 uV rms
   from 1 Hz to 20 kHz, 86% from the sinks. The folding current now flows mostly in L = 4 um sinks
   mirrored from ibias, and the CMFB trims a small share through 1 um fingers. The estimate is
   18 uV rms (15 uV from 40 Hz), still above the 7 uV allocation: the trim devices give 55% of it
   and the input pair 20%.

Output common mode off VCMO
   At the sinks' own VDS (0.18 V) a device at the vcmfb gate voltage carries 15 to 25% less than
   the diode it copies, and narrower fingers carry less again, so the output common mode sat 20
   to 30 mV from VCMO. The trim devices repeat the 1 um finger of the vcmfb diode in bias and the
   fixed share was resized, which leaves under 8 mV. A 4.6% mirror error from unequal fingers was
   fixed the same way: every mirror repeats its replica's finger.

Cascode headroom against the bias spread
   The constant-gm current is 0.56 times nominal at slow and 1.56 times at fast. Cascode gates
   made from IR drops on rppd put the output cascodes of OTA1 in triode at fast (42 dB) and
   starved the sinks at slow. The cascode gates now come from narrow diodes of the cascode's own
   length, and the folding-node bias from a copy of the input pair sitting on the input common
   mode.

Start-up deadlock in the OTA bias
   A PMOS cascode on the sink reference branch made vbn depend on vbpc while vbpc was made from
   vbn. The operating point found the right state, but after power-down both stayed off and OTA1
   never biased. The int1_step bench, clocked by clockgen, showed it. The cascode was removed.

Mid-rail switches at slow
   Minimum-length transmission gates near 0.54 V at slow are 120 kOhm um or worse, and the
   integrators left reset with up to 20 mV of differential output. Switches that pass mid-rail or
   0.5 V use L = 0.25 um, whose lower threshold gives 7 to 10 times less resistance. The residual
   is 0.3 mV.

Charge injection on the CMFB control node
   The 0.5 um switches on the CMFB control node moved the output common mode by 10 to 20 mV
   between phases. They are minimum width, and OTA2 has 30 fF sense capacitors with 120 fF from
   its control node to VSS, which also lifted its common-mode phase margin from 43 to 49 deg at
   the fast corner.

Gate leakage in power-down
   NMOS reset switches with their gates at VDD through power-down leak about 4 nA/um2 at the fast
   corner, and integ1 drew 41 nA. The NMOS half of the output reset went from 8 to 3 um and a
   minimum-length PMOS in series with each tail breaks the path through the long input pair.
   integ1 draws 27 nA and integ2 13 nA at the fast corner.

Loop benches and the summing-node bias
   The summing nodes and the CMFB control node hold charge only, so an operating point leaves them
   floating. Through 1 TOhm, or even 1 GOhm, the input pair's gate current (0.1 to 0.3 nA) lifted
   the summing nodes by 0.1 to 0.3 V, which moves the whole operating point. The loop benches
   therefore bias the summing nodes through 10 MOhm to VCM. The pole that this makes with the
   summing-node capacitance lies near 1 kHz, four decades under the loop's unity gain, and the DC
   gain is read directly as the output over the input of the OTA. The CMFB control node is
   reached as xdut.xota.ctl and set through 10 MOhm to its switched-capacitor steady state, so
   the drawn integ1 must keep the net names xota.ctl and xota.vcmr.

Output window of OTA1
   At the slow corner the folding nodes sat at 0.369 V, so the NMOS output cascodes had 0.168 V of VDS against
   0.111 V of VDSAT, and an output left saturation 57 mV under its quiescent 0.538 V, inside the 0.14 V that v1
   swings a side at full scale. At fast the bias runs OTA1 at 1.56 times its typical current, and the stack under
   an output needed 0.59 V of the 0.52 V available. The gain with the outputs held 0.14 V a side either way was
   54.9 dB at slow and 52.0 dB at fast. Every device of the output stack now runs at a quarter to a half of its
   former current density (sinks 355.5/4 um, sink cascodes 288/1 um, NMOS cascodes 96/2 um, PMOS cascodes
   96/1 um, top sources 57.6/2 um from a 28.8/2 um reference), the cascode gate diodes leave 24 to 38 mV of margin
   at slow, and VCMO moved to 0.525 VDD. The gain over the swing is 70.3 dB (tt), 75.2 dB (slow) and 63.6 dB
   (fast), within 0.7 dB of the quiescent gain. All OTA figures here are signoff sim runs of the schematic.

Folding-node bias that did not track
   The NMOS cascode gates came from a copy of the input pair on the input common mode, which held the folding
   nodes near 0.37 to 0.39 V at every corner, while the stack under them needs 0.25 V at slow and 0.39 V at fast.
   The gate now comes from a narrow diode of the cascode's own length standing on the replica sink node (xb2d), so
   the sink cascode keeps 0.12 V (slow), 0.17 V (tt) and 0.18 V (fast). A 0.5 um diode gave 0.35 V at fast and a
   2 um one 0.10 V at slow, and 1.6 um was kept.

VCMO
   With the densities lowered, the window of OTA1 was still 30 to 40 mV short on the NMOS side at slow and fast,
   with that much to spare on the PMOS side. Both VCMO dividers now set 0.525 VDD (0.567, 0.630 and 0.695 V at
   slow, tt and fast). OTA2's integrating-phase gain moved by under 0.2 dB. The quantizer front ends sit 30 mV
   lower at tt, and the quantizer and comparator benches drive v2 at the same common mode.

Holding-phase stability of OTA1
   With phi1 held, the summing nodes leave Cs1 and DAC1, so the feedback factor rises, and integ2's sampling
   capacitors load v1 instead. The former OTA1 had 48 deg of phase margin and 50 deg of common-mode margin at fast
   (ota1_hold). The non-dominant pole at the folding node was set by the 128 um2 gate of the L = 4 um NMOS
   cascodes. With 96/2 um cascodes the holding-phase margins are 61 to 68 deg and 77 to 83 deg over the corners,
   with no added compensation. ota1_loop no longer carries integ2's 400 fF, which is on v1 in phi1 only.

Gain over the swing, measured
   A servo that integrated the output error on 1 F and drove the summing-node bias latched in its operating point,
   with both outputs at VDD. An operating point at the offset found by a DC sweep gave 5 uV of output instead of
   280 mV at slow, because summing nodes biased through 10 MOhm settle only to some 10 uV, which is the whole
   holding offset at 77 dB. ota1_swing therefore drives the summing nodes directly, finds the offset with a coarse
   and a fine DC sweep, reads the small-signal gain at 10 Hz there, and prints no gain if a held output misses
   280 mV by more than 2 mV. At the quiescent point it agrees with ota1_loop within 0.1 dB at tt and slow and reads
   1.1 dB lower at fast, where the pair's gate current lifts the summing nodes of ota1_loop by 19 mV.

CMFB trim noise
   The trim devices (L = 0.5 um, to mirror the vcmfb diode in bias) made 55% of OTA1's 18.4 uV rms from 1 Hz to
   20 kHz. They are now 12/2 um with 1 um fingers and mirror a local 6/2 um diode (vcmr), which the
   switched-capacitor CMFB samples in place of vcmfb. The trim still carries 10 uA, a sixth of the sink current,
   and holds the output common mode within 3, 5 and 7 mV of VCMO at tt, slow and fast. The sinks went from 360 to
   355.5 um because the fixed share left the common mode 17 mV low at fast.

Input pair width against noise
   With the new trim the estimate was 11.7 uV, half of it from the input pair. A pair four times the area at
   L = 4 um gave 9.3 uV but cut the loop unity gain at fast from 15 to 8.6 MHz. At L = 2 um, widths of 192, 288
   and 384 um gave 8.5, 7.2 and 6.5 uV, but the pair's gate loads the summing node (2.5 pF a side at 192 um,
   4.4 pF at 384 um), so the noise reaches the modulator input multiplied by (Cs1 + DAC1 + Cin + Cp)/Cs1 = 3.6
   rather than 2.8, and 192 um was kept. The estimate is 8.5 uV rms (ota1_noise, tt), about 31 uV at the
   modulator input against 52 uV before and 14 uV in the noise budget, which left out the pair's capacitance. The
   pair makes 42% of the noise, the top sources 24%, the trim 14% and the sinks 12%. Four times the area of the top
   sources would take 13 of the 72 uV2, but their reference, tail and mirrors would follow at the same length,
   with four times the gate area (3,500 um2) on ibias and a slower wake-up.

Folding-node pole of OTA2 in the holding phase
   In phi1 the feedback factor of OTA2 rises from about 0.25 to 0.6 and v2 carries only the quantizer's off
   tracking switches and its wiring, so the loop unity gain moves from 7 to 12 MHz up to 38 to 54 MHz. The NMOS
   output cascodes (16/4 um) put 240 fF on each folding node, a pole near 40 MHz at fast, and the holding-phase
   margins were 44, 49 and 40 deg (tt, slow, fast) with 33 deg of common-mode margin (ota2_hold). Cascodes of
   8/2 um gave 68 and 49 deg at fast. Cascodes of 16/1 um put 36 fF on the folding node and give 77 to 81 deg and
   66 to 67 deg, with no added capacitance, and the integrating-phase margins rose to 89 to 92 deg and 80 to
   83 deg.

OTA2 output window
   With the outputs held 0.14 V either side, the low-side NMOS cascode left saturation at every corner and the gain
   fell from 61.8 to 50.0 dB (tt), 64.2 to 50.1 dB (slow) and 58.5 to 48.1 dB (fast). The folding-node bias lost
   its 24 kOhm offset resistor and its replica pair became 6 um wide (folding nodes at 0.33 to 0.34 V), the sink
   cascodes are 36/1 um with a 0.4 um diode, and the PMOS mirror runs at half its former density with 24 um
   cascodes and a 0.5 um diode. A 12 um replica put the sink cascodes in triode at fast (54.7 dB), and a
   0.3/1.2 um PMOS cascode diode lowered vbpc instead of raising it (49.0 dB at fast), so neither was kept. The
   gain at 0.14 V a side is 60.7, 63.7 and 55.8 dB against 61.3, 64.2 and 57.1 dB quiescent.

Settling of integ2
   A full-scale DAC step of 0.5 V at v2 settles to 0.1% in 128, 185 and 100 ns after the CLK fall (int2_step, tt,
   slow, fast). With the former OTA2 it took 204 ns at slow, past the half period, because the low folding-node
   pole also slowed the integrating phase.

Quantizer
---------

State-dependent latch load
   A NAND latch on the StrongARM outputs loaded them unequally in its two states, so each
   decision leaned towards the previous one and a 5 mV input never toggled q at slow. Equal
   inverters now buffer both outputs ahead of a NOR latch.

Latch kick through unequal tap switches
   When phic rises, the input pair pulls both top plates down by about 0.27 V. An NMOS tap switch
   at 0.375 V has five times the resistance of one at 0.156 V at slow, so the bottom plates dipped
   unequally (13 mV differential on threshold 7). The tap switches went from 1 to 3 um and the
   tail was slowed (0.3/0.5 um). Wider switches added more charge to the next term, so 3 um was
   kept.

Tap kick at phi1d
   Each plate puts about 7.5 fC into its tap when it swings from v2, and a tap recovers with a
   10 ns time constant, so 5 ns later the two taps of a comparator differ in proportion to its
   threshold. The thresholds sit low by up to 6.8 mV (typical, fast) and 12.8 mV (slow), which is a
   quantizer gain 3 to 6% low rather than an offset. 2 pF per tap gained only 2 mV at slow, so
   1 pF was kept, and the model takes the measured thresholds. The inner ladder taps are now spread wider
   to cancel this gain (see Threshold gain and comparator offset).

First decision without a sample
   Benches that started in phi1 decided on top plates at their operating-point values, and one
   stopped with a time step too small. The block benches start in phi2.

Tracking switches in power-down
   OTA2 holds v2 up while VDDSW is 0 V in power-down, which would forward-bias the drain junction
   of a tracking PMOS whose well is on VDDSW. Those wells are on VDD.

Latch devices set the comparator offset
   The first fixed-seed mismatch run of the eight comparators with their front ends gave an rms offset of
   9.1 mV (mean of 5 samples at tt, against the 8 mV budget), although the input pair alone should give 3.9 mV.
   The latch devices were 1 x 0.18 um NMOS and 1 x 0.13 um PMOS, and their mismatch reaches the input divided only
   by the pair's gain over the short integration. With the latch at 2 x 0.36 um NMOS and 2 x 0.26 um PMOS the rms
   offset is 5.3 mV, and doubling the input pair as well gave 5.8 mV on the same seeds, so the pair was kept. The
   decision after a 5 mV step takes 1.9 ns at slow (1.4 ns tt, 1.2 ns fast). All are signoff sim runs of
   comparator_offset (5 samples) and comparator_decision, schematic.

No operating point for some mismatch draws at slow
   Two of five comparator_offset samples at slow (seeds 2 and 4 with the enlarged latch, seed 3 with the former
   one) ended in "Transient op failed" with NaN on every node, so the runs gave no offset. The supply of the bench
   now ramps from 0 V over 2 ns, so the operating point is taken with every node at 0 V, and all five samples ran
   (5.34 mV rms, signoff sim at slow, schematic).

First decision after a release
   The power-down clamps hold the comparator top plates at 0 V, and the first phase after a release is phi1, so
   the first decision started with the input pair's gates at 0.2 to 0.3 V after the bottom plates swung to the
   taps. The pair sat in subthreshold and the latch crawled: 37 ns after the CLK rise comparators 3 and 4 were
   still 2 mV apart on their latch nodes, and the whole-circuit run stopped there with a time step too small
   (+0.9 FS at slow, a signoff sim run of a copy of the bench deck, schematic with the extracted integ1). Before
   the clamps these plates floated and the failed operating point left them wherever the transient operating
   point put them. Two PMOS per comparator now pull the top plates to VDDSW while the logic reset lrst holds
   after a release (lrstb from one inverter on VDD in the quantizer), so the first decision starts from the
   precharged level with the threshold as its only input. With it the four runs at fast passed the first clock,
   where all four had stopped before.

Comparator offset on its own taps
   comparator_offset put all eight comparators on the middle taps with one rising ramp, so it missed the kick of
   the end taps and folded any hysteresis into the offset. Each comparator now sits on its own taps of a ladder
   built as the quantizer's, and is ramped up and then down about its own threshold. The offset is the mid-point
   of the two trips less the nominal threshold and the hysteresis their difference. Comparators k and 7 - k share
   both taps, so comparators 0 to 3 ramp while 4 to 7 take their partners' inputs, and then the halves swap. At
   nominal the offsets run from +7.2 to -6.6 mV at tt and up to 11.6 mV at slow, the tap-kick gain error above.
   The hysteresis is under half a step (1.25 mV) everywhere and reads as that. With mismatch the spread of each
   comparator's offset over five samples is 3.0 to 7.6 mV for six of the eight, but comparator 7 reads 9.6, 9.6
   and 10.9 mV at tt, slow and fast and comparator 4 reads 8.05 mV at fast, against the 8 mV row (signoff sim of
   comparator_offset at each corner, 5 samples, schematic). The former one-tap bench gave 5.1 mV rms over all
   eight. Five samples give each spread to about 35%, so the worst of eight reads high, but the misses stand in
   signoff/pending.

   Resizing was then tried on copies, one change set each, by signoff sim runs of comparator_offset (5 samples,
   schematic, one thread each). The mismatch draws follow the seed and the device, so the same sample of two
   copies can be compared: comparator 7's fourth sample read -14.1 to -15.3 mV at tt in every copy. The
   worst comparator's spread, in mV:

   .. list-table::
      :header-rows: 1
      :widths: 50 50

      * - Comparator as changed
        - Worst spread (comparator)
      * - as committed: latch NMOS 2 x 0.36 um, pair 4 x 0.5 um, 19 fF plates
        - 9.63 (7), 9.60 (7), 10.88 (7) at tt, slow, fast
      * - a: latch NMOS 4 x 0.72 um
        - 7.47 (4), 6.99 (4), 8.54 (4) at tt, slow, fast; decision 2.40 ns at slow (comparator_decision)
      * - a and latch PMOS 4 x 0.52 um
        - 7.63 (7) at tt
      * - a and output inverters at twice the width and length
        - 7.27 (4) at tt
      * - a with both of the last two
        - 7.39 (4) at tt from 4 samples: the third stopped at 0.64 ns with a time step too small, as the supply
          ramp began
      * - a and pair 8 x 0.5 um
        - 8.03 (4) at fast; at tt the fifth sample stopped at 0.64 ns in the same way, and the other four give
          8.07 (4)
      * - a, pair 8 x 0.5 um and 37.5 fF plates (5 x 5 um)
        - 5.26 (7), 5.90 (4) at tt, fast; decision 2.59 ns at slow

   Earlier copies at tt on the same seeds (signoff sim runs of comparator_offset, 5 samples, schematic), read as
   the rms over all eight comparators, gave 5.26 mV for a, 6.29 mV for a latch NMOS of 2.8 x 0.5 um and 6.80 mV
   for a with a pair of 8 x 0.25 um, against 6.26 mV as committed. So the latch PMOS, the output inverters and the pair's area move the offset by less than the
   sampling of five draws, and the plate size moves it most: a larger plate loses less of the input to the
   pair's gates, so every device behind the gates counts for less at the input. Two of these changes cost
   elsewhere. With a alone the 200-clock sine at tt stopped with a time step too small at 12.126 us (signoff
   sim of the modulator bench, extracted integ1; the sine at slow held at 0.084% FS). The 37.5 fF plates double
   the quantizer's load on v2, to 8 x 38 fF a side, and int2_step then settled in 237.5 ns at slow against the
   195.3 ns of int2_settling (signoff sim of int2_step on the copy, schematic; 185.0 ns with 8 x 20 fF in the
   .ci/run of commit 9e292c5); ota2_loop and ota2_hold at fast kept their margins (89.3 and 76.8 degrees, signoff
   sim of each on the copy, schematic). So the larger plate waits for an OTA2 that settles 300 fF in time,
   and none of the changes is adopted: comparators 7 and 4 stand in signoff/pending with these figures. That
   bench has since been replaced (see Thresholds on the quantizer's own wiring).

Thresholds on the quantizer's own wiring
   comparator_offset built its own copy of the ladder and of the tap wiring, so a tap wired to the wrong
   comparator input in circuits/quantizer.sp (comparator 3 on tap9 and tap8, which moves its threshold from
   -31.25 to +31.25 mV) failed no row. Its rows took the spread of each comparator over five samples, whose 90%
   interval is 0.42 to 1.54 times the true sigma, so they could not resolve 8 mV. That bench, its post script
   and its eight rows are replaced by quantizer_thresholds, which ramps v2 on the quantizer subcircuit itself.
   v2 comes through 2 kOhm a side, rises from -250 mV in steps of 5 mV a clock for 100 clocks, turns a quarter
   clock after a sample and falls again, so the falling samples lie half a step between the rising ones. A
   threshold is the mid-point of its rising and falling trips, which lies within a quarter step (1.25 mV) of
   the true one, and the hysteresis is their difference. weldsm.quantizer_post reads every t[k] at phic + 10 ns,
   the earliest instant at which the strobe may register it, and fails on a level between 25 and 75% of VDD, on
   a comparator that does not change its decision exactly once on each ramp and on a failed operating point.
   quantizer_threshold_error holds the largest distance from nominal to a quarter step without mismatch, and
   comparator_offset_rms holds the rms of the eight distances, systematic part included, averaged over five
   samples, to 8 mV.

Operating point of the threshold bench
   The former deck started with phi2 and phi2d low, so every comparator plate floated in the operating point. At
   slow gmin and source stepping failed and ngspice fell back to a transient operating point (signoff sim of
   quantizer_thresholds at slow, schematic, a working copy before commit 9a8a24b). The bench now starts in phi2
   with both high, so every plate has a DC path, and every run since converged without source stepping. The
   NOR latches sit at their metastable point until the first decision. The fifth sample at tt took dynamic gmin
   stepping, which converged.

Cost of the threshold bench
   The former deck took 550 CPU s at tt for one rising ramp. Its ``.tran 2n`` capped the step at 2 ns, but the
   cap was not most of the cost. The phase sources put 13 breakpoints into each clock, and after each one
   ngspice restarts the step at a tenth of the step before it and can only double it from there, so the edges
   and the latch decisions take about 200 points a clock whatever the maximum step. The trials ran at tt on the
   schematic, the full ramps as signoff sim runs of working copies before commit 9a8a24b with up to eight other
   simulations on the machine, and the 41-clock copies as plain ngspice runs of the generated deck:

   .. list-table::
      :header-rows: 1
      :widths: 50 16 14 20

      * - Deck
        - Points a clock
        - CPU
        - Outcome
      * - 4 mV steps, 261 clocks, step at most 2 ns, reltol 1e-4
        - 385
        - 571 s
        - thresholds -211 to 211 mV
      * - the same with the step at most 20 ns
        - 222
        - 433 s
        - the same thresholds
      * - the same with breakpoints every ns from 202 to 214 ns
        - 271
        - 483 s
        - the same thresholds
      * - 41-clock copy, step at most 50 ns, reltol 1e-3
        - 108
        - 31 s
        - the whole deck stopped (below)
      * - the same with trap integration
        - 99
        - 29 s
        - not run whole
      * - the same with gear and chgtol 1e-15
        - 174
        - 58 s
        - not run whole
      * - the same with chgtol 1e-16
        - 232
        - 74 s
        - adopted

   With reltol 1e-3 alone the whole deck (5 mV steps, 201 clocks) stopped with a time step too small at
   0.199 us at tt, 17.8 us at slow and 42.8 us at fast, with trouble at VDDSW. At tt the failed attempt came
   0.17 ns after a phi1d edge from a step of 0.09 ns, so it was no large step across an edge. This is the failed
   Newton attempt that ngspice 45 does not recover from with PSP103 (tool notes). chgtol = 1e-16, which already
   holds int1_step and int1_offset, held every run since, at 232 points a clock. The tolerance moved no trip: a
   ramp of 0.25 mV steps about threshold 3 put the rising and falling trips on the same samples (-29.875 and
   -30.000 mV) with the 2 ns cap and reltol 1e-4, with a 50 ns cap and reltol 1e-4, and with a 50 ns cap and
   reltol 1e-3 (plain ngspice runs of copies of the tt deck, 81 clocks). The committed bench takes 304 CPU s at
   tt on one thread, 233 points a clock (signoff sim of quantizer_thresholds at tt, schematic, commit b1e5de7,
   with about three other simulations on the machine), against the goal of about one CPU minute. At 1.5 s a
   clock one minute holds 40 clocks, too few for a quarter step near 1 mV over ±250 mV in both directions, so
   the goal is not met.

Threshold gain and comparator offset
   Without mismatch every threshold sat towards zero in proportion to its size, 3.3% at tt, 4.8% at slow and
   3.2% at fast (least-squares gain of the eight thresholds against nominal), which is 4.84, 6.85 and 4.68 mV
   rms over the eight. Two kicks make it. The plates' charge kicks each tap at phi1d, by 14 to 19 mV at tt
   (tap12 to tap5), and 5 ns later at phic the pair of taps of comparator 0 is still 3.8 mV closer than nominal, and
   5.1 mV at 205 ns once the latch has kicked them too. At slow the latch kick also drops across the tap
   switches, whose resistance differs most there between the low and the high tap, and comparator 0's bottom
   plates stood 6.3 mV closer than its taps at 204 ns, against 1.6 mV at tt and 0.8 mV at fast (plain ngspice
   runs of copies of the nominal deck at each corner, three clocks, v2 at -240 mV). With mismatch the spread of
   each comparator's threshold over the five samples, taken as the rms over the eight, was 7.1, 6.9 and 7.6 mV
   at tt, slow and fast, so comparator_offset_rms read 8.88, 10.81 and 9.21 mV against 8 mV (signoff sim of
   quantizer_thresholds at each corner, 5 samples, schematic, commit 9a8a24b, about 360 CPU s a run with other
   simulations sharing the machine).

   The random part comes mostly from the input pair. Its threshold-voltage mismatch is 3.9 mV at the gates (2 um^2),
   and the top plates pass 0.75 of the bottom-plate swing to the gates, so the pair alone is about 5.2 mV at v2.
   A copy with mismatch on the input pair alone gave 6.3 mV rms about the nominal thresholds over its 40 draws,
   one with mismatch on the latch NMOS and PMOS alone 4.2 mV, and the circuit with every device 6.9 mV
   (signoff sim of copies of commit 9a8a24b at tt, 5 samples, schematic). The three sets of draws differ and
   each figure is good to about 11%, so the pair and the latch make the random part between them, the pair
   the larger. A larger pair loses less to its own gate capacitance but only slowly (twice the area gains about
   a tenth), and larger plates load v2 (see Comparator offset on its own taps). So the systematic part was taken
   first. Each change below was measured on a copy of the project with the rows at the three corners, which all
   missed (signoff sim of quantizer_thresholds, 5 samples, schematic):

   .. list-table::
      :header-rows: 1
      :widths: 40 30 30

      * - Change
        - threshold_error, nominal rms (mV)
        - comparator_offset_rms (mV)
      * - as in commit 9a8a24b
        - 7.5, 10, 7.5; 4.84, 6.85, 4.68 at tt, slow, fast
        - 8.88, 10.81, 9.21
      * - 1: ladder at a quarter of the resistance (w = 4 um, 50 uA from the reference)
        - 5, 10, 5; 3.75, 6.79, 3.06
        - not run to the end, since slow kept its gain error
      * - 2: the seven inner segments 4.2% longer than the others (l = 9.75 um against 9.04 um), adopted
        - 2.5, 2.5, 2.5; 1.25, 2.17, 1.25
        - 6.07, 6.86, 7.10

   The quarter-resistance ladder let the taps recover from the phi1d kick faster, which gained about 1 mV rms at
   tt and fast, but at slow the latch kick through the tap switches stayed, and it would have drawn four times
   the reference current. It is not adopted. Spreading the inner taps by the mean of the corners' gain errors
   cancels the systematic part to within 0.8% at every corner without loading v2 or touching the comparator,
   so int2_settling and the decision time are as before, and the ladder current is unchanged. A third change
   was not needed. With the spread ladder the thresholds
   are (signoff sim of quantizer_thresholds, schematic, nominal runs of the 5-sample runs of the copy, the same
   circuit as commit b1e5de7):

   .. list-table::
      :header-rows: 1
      :widths: 10 50 10 10 10 10

      * - Corner
        - Thresholds 0 to 7 (mV)
        - threshold_error (mV)
        - comparator_offset_rms (mV, 5 samples)
        - Ladder (uA)
        - Supply (uA)
      * - tt
        - -221.25, -156.25, -93.75, -31.25, 31.25, 93.75, 156.25, 221.25
        - 2.5
        - 6.07
        - 12.66
        - 1.09
      * - slow
        - -216.25, -153.75, -91.25, -31.25, 31.25, 91.25, 153.75, 216.25
        - 2.5
        - 6.86
        - 11.62
        - 0.88
      * - fast
        - -221.25, -156.25, -93.75, -31.25, 31.25, 93.75, 156.25, 221.25
        - 2.5
        - 7.10
        - 13.89
        - 1.69

   Every hysteresis read as half a step of either sign (2.5 mV), so it is under that everywhere. Over the five
   samples comparator 7 spread by 11.9, 12.2 and 14.8 mV at tt, slow and fast, most of it from the third
   sample at 30 mV under its nominal threshold, and the other seven by 2.2 to 7.6 mV.

Each comparator's own spread
   Five samples cannot resolve one comparator's sigma (their 90% interval is 0.42 to 1.54 times the true one), so
   make comparator-spread runs quantizer_thresholds with 25 samples at each corner and takes each threshold's
   mean and sample sigma (weldsm/comparator_spread.py; signoff sim of quantizer_thresholds, schematic, the
   spread ladder above; tt and slow on commit c40f290, fast on commit 95cba7a, whose quantizer and comparator
   are the same). Over 25 draws a sigma is good to 0.76 to 1.23 times its true value (90%).

   .. list-table::
      :header-rows: 1
      :widths: 16 12 12 12 12 12 12 12 12

      * - Sigma (mV)
        - 0
        - 1
        - 2
        - 3
        - 4
        - 5
        - 6
        - 7
      * - tt
        - 7.45
        - 6.83
        - 6.48
        - 6.05
        - 7.04
        - 5.63
        - 5.58
        - 6.96
      * - slow
        - 7.13
        - 6.86
        - 6.15
        - 6.45
        - 6.92
        - 5.45
        - 5.39
        - 6.90
      * - fast
        - 7.57
        - 7.74
        - 6.89
        - 6.87
        - 7.29
        - 6.24
        - 5.97
        - 8.15

   The means lie within 1.8 mV of nominal at tt and fast and within 4.7 mV at slow (comparators 0 and 7, the
   ladder's ends). Comparator 7 at fast, 8.15 mV, is over the 8 mV budget, by less than the estimate's own
   uncertainty, and stands in signoff/pending with that figure; the comparator_offset_rms row over the same
   25 draws read 6.74 mV at fast. Comparators 0 and 7, at the ladder's ends, spread most at fast; the cause
   of their larger spread was not sought.

comparator_offset_rms at one corner
   The row listed samples but no corners, and signoff runs a sample row at the typical corner alone, so the
   .ci/run of commit a31d193 judged it at tt only (6.07 mV) while the 5-sample figures at slow and fast came
   from signoff sim runs. The row now lists the three corners, and the .ci/run of commit 83ffe93 read 6.07,
   6.86 and 7.10 mV at tt, slow and fast (schematic, mean of 5 samples), at the cost of ten more runs of quantizer_thresholds a CI.

Logic
-----

Logic reset before its supply
   The logic was reset by PD, and its registers sit on VDDSW, which returns only after PD falls, so the reset
   ended before the supply was up and the registers started at random. clockgen now makes lrst on VDD. It is high
   in power-down and falls after a second rppd and cap_cmim delay that runs from VDDSW behind pdb_late, because
   pdb_late alone follows VDDSW up from about half its level. With rlen = 62 um clockgen_phases (signoff sim,
   schematic) gave supply margins
   of 2.8 ns (tt), 7.3 ns (slow) and 1.4 ns (fast), and with 150 um it gives 10.2, 16.0 and 7.5 ns. In the whole
   circuit the margins are 9.9, 15.4 and 7.3 ns, and the first lclk rise comes 753 to 764 ns after lrst falls
   (signoff sim of wakeup at each corner, schematic). The pull-down is a stack that is off in power-down, and the
   path adds 0.3 nA at fast.

The logic model's supply
   The d_cosim wrapper scrambles every register from its seeded sequence whenever VDDSW crosses 90% of VDD. The
   reset reaches the registers only while the supply is good, and the outputs are 0 V while it is not, so a release
   of lrst before the supply returns leaves the registers random. The Icarus reset bench shows 11 sequence errors
   in that order and none in the designed one. Holding the logic's outputs at 0 V in power-down, as on silicon,
   moved the powerdown current at fast from 110.2 to 114.0 nA, because the former model held rst_int at VDD.

Encoder outputs lost in d_cosim
   At slow with 0.8 FS DC the code sat at 6 with t = 11111111. d_cosim queues every input change up to the
   accepted time point and replays them in one call of the model. A change whose output falls within the delay of
   that point is written straight to the outputs, and each such write sets the changed flag of the outputs that it
   moves and clears it on the others, so a second queued change cancels the first one's events, which are never
   sent again. Any delay therefore loses events from edges closer than about the delay: the encoder_events deck
   (signoff sim at tt) lost 85 of 398 clocks with delay = 1 ns and 20 with 10 ps. The model then exported registered state only,
   and the swappers were netlisted in benches/logic.sp as d_lut multiplexers with the RTL's equations copied
   there, so the combinational half of the encoder in the loop was not the SystemVerilog. The RTL now registers
   t[7:0] on the rise of a strobe from clockgen and the tree works on that register, so every output of d_cosim
   moves on one edge of strobe, lclk, lrst or the supply, nanoseconds apart, and the copy is gone. The strobe is
   phic through another rppd and cap_cmim delay, 20.1, 15.6 and 12.6 ns at slow, tt and fast, while the
   comparators decided within 1.7 ns of phic at 1 mV at slow. From the strobe to the last d edge takes under
   0.6 ns, so d settles 32.5 ns after phi1 rises at slow and 167 ns before phi2d (a scratch loop of powergate,
   clockgen and quantizer, and copies of the wakeup deck with d and t saved, signoff sim at each corner).
   clockgen_phases now measures the strobe on the schematic with a 30 fF load (.ci/run of commit 016520f): it
   rises 15.7, 20.5 and 12.7 ns after phic at tt, slow and fast, and 174, 168 and 179 ns before phi2d. Rows
   strobe_after_decision (at least the 10 ns decision budget) and strobe_before_feedback (at least 20 ns) hold
   both.
   encoder_events with the strobe inside the edge spread lost 247 of 398 clocks, and with it after the spread
   none at any corner. ngspice prints "XSPICE time is behind vtime" at each lclk rise (38 times in the wakeup run
   at tt), because d_cosim cuts the step to just after the event and the retry can land before it. The output
   stays posted for the 10 ps delay, and the saved records show no conservation miss.

Wake-up time one sample early
   ready_us was the last sample outside the band. It is now the first sample in band after the last exit
   (decimation.settled_from), and a record that ends outside the band fails the bench.

Whole circuit in ngspice
------------------------

Transient stalls at the comparator edges
   The first whole-circuit runs stopped with a time step too small at the instant when phi2d fell or
   phic rose. Runs of the quantizer with clockgen reproduced it in 16 s. It needed all eight
   comparators and a VDDSW with a decoupling capacitor behind a resistance, and it did not appear with an
   ideal VDDSW. With time steps of 1 ns or more near those edges a latched StrongARM was seen to flip to
   its other state within one step, which a run with 0.1 ns steps and reltol 1e-4 did not do, so the
   flip is numerical. The whole-circuit benches now carry breakpoint sources, connected to nothing,
   every nanosecond for 24 ns after each clock edge, so that no step carries a latch across an edge.
   With them the runs complete at reltol 1e-3 with KLU.

Charge tolerance and the regenerating latch
   ngspice limits each time step by the truncation error of every charge, against the larger of reltol times the
   charge and chgtol, whose default is 1e-14 C. The StrongARM's internal nodes hold about 2 fC, so chgtol sets
   their tolerance and the step is not limited while a latch regenerates with a time constant of about 20 ps. A
   run of the quantizer with clockgen and powergate, without markers, took 10 ns steps through a slow first
   decision and 130 ps steps through later ones, and stopped with a time step too small at 0.88 to 3.5 us with
   every other setting tried: trtol 1, trap, reltol 1e-4, a maximum step of 1 or 2 ns, the sparse solver in place
   of KLU, itl4 100, maxord 1, rshunt, gmin 1e-10 and 1 nF on VDD. With chgtol = 1e-16 (or 1e-17, 1e-18) it ran
   its 8 us (12,803 time points with 1e-16). With an ideal VDDSW it ran to 7.6 us, so the header and the
   decoupling make the collapse more likely but are not its cause. The int1_offset bench, which has no
   comparator, stopped at 1.57 us with a 2 mV input and ran with chgtol = 1e-16, which it now carries. All of
   these are signoff sim runs at tt of the schematic.

The integrator step at ff, 1.32 V and -40 C
   The int1_step bench stopped with a time step too small at 1.96 us, with trouble at node vdd, at ff, 1.32 V
   and -40 C (make crossings, doc/crossings.rst). The cause was not traced further. Like the int1_offset bench,
   which has no comparator either, it ran once chgtol was 1e-16, settling in 47.0 ns with a step
   0.14% from 125 mV (signoff sim of signoff/crossings/crossings.toml at fast with temp = -40), and at tt it
   gave 79.8 ns and 0.075% as before (signoff sim at tt), in about 6 CPU minutes. The bench now carries that
   chgtol.

XSPICE tightens the whole circuit's step control
   With any XSPICE device in a circuit ngspice sets trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A'
   devices" in the log), unless the control variable xtrtol is set. The logic's bridges and d_cosim therefore
   tighten the truncation error of every analog node in the whole-circuit runs by a factor of 7.

Time points of the whole-circuit run
   Each lever was measured on 80 clocks of the -6 dBFS sine at tt, and the stronger ones on the DC inputs, in
   signoff sim runs of copies of commit e554fb2 (schematic). Only the pulse markers held every case, so they
   stay. The marker-free runs stopped with "cause unrecorded", at a clock rise or a decision. ngspice prints that when it
   names neither a node nor a device for the stop; it was first read here as a cut by the truncation error, which
   the last step of every stop does not bear out (see Stops at fast and a capacitance floor).

   .. list-table::
      :header-rows: 1
      :widths: 40 15 20 25

      * - Lever
        - Points a clock
        - CPU
        - Outcome
      * - pulse markers, default options (.ci/run of commit 4db7b82, 200 clocks)
        - 1,250
        - 4,172 s
        - holds the sine at every corner
      * - pulse markers, +0.9 FS at slow and -0.9 FS at fast, 72 clocks
        - 1,219 and 1,224
        - 1,594 and 1,587 s
        - hold, decimated means 0.9002 and -0.8991 FS
      * - no markers, chgtol 1e-16
        - 1,513
        - stopped
        - time step too small at 9.38 us (24 clocks)
      * - no markers, chgtol 1e-15
        - 1,026
        - 1,843 s
        - holds the sine (tracking error 0.053% FS) but stopped at 6.66 us with +0.9 FS at slow
      * - no markers, chgtol 1e-16, xtrtol 7
        - 737
        - stopped
        - time step too small at 8.40 us
      * - no markers, chgtol 1e-15, xtrtol 7
        - no figure
        - stopped
        - time step too small at 2.36 us
      * - pulse markers with 10 ps edges, +0.9 FS at slow and -0.9 FS at fast, 64 clocks
        - 1,094 and 1,102
        - 1,820 and 1,803 s
        - hold, errors 0.070 and 0.052% FS as with 1 ps edges
      * - pulse markers with 100 ps edges, same runs
        - 956 at fast
        - 1,667 s at fast
        - holds at fast (0.052% FS) but stopped at 0.92 us with +0.9 FS at slow

   The edge rows ran on copies of commit b4c286b with eight simulations sharing the machine, so their CPU
   times are not comparable with the others. A pulse marker with edges of length tr puts two breakpoints tr
   apart, and ngspice restarts the step after them at a tenth of tr, from which it doubles back to about a
   nanosecond. Longer edges therefore save points, but the 100 ps edges no longer carried a latch decision
   at slow, and the 10 ps edges saved 10% of the points, too little to change the run's cost. The 1 ps
   markers stay.

   Of the 1,026 points a clock without markers, 540 fall in the 20 ns after the clock rise and 410 in the 16 ns
   after its fall, where the phases switch and the comparators decide, and only about 70 in the rest of the
   period. The cost is therefore the edges themselves, at about 20 ms a point for the 996 MOS devices, and no
   solver option tried halves it.

Floating plates in power-down
   Every whole-circuit run started from a failed operating point. Dynamic and true gmin stepping and source
   stepping failed with singular matrices at nodes that float in power-down, and ngspice fell back to a transient
   operating point (signoff sim of powerdown at fast, commit 4276006 with the extracted integ1). The plates of
   Cs1 and Cs2, every DAC unit's bottom plates and the comparator plates touch only capacitors and off switches
   there. Each now has a minimum NMOS clamp gated by the PD pin: the integrator and DAC plates go to VCM, where
   phi1 puts them anyway, and the comparator plates to VSS, because VDDSW is 0 V in power-down and a clamp to VDD
   would forward-bias the precharge devices' wells. The operating point then converges in dynamic gmin stepping at
   tt, slow and fast, without source stepping or a transient operating point (an .op deck of the whole circuit in
   power-down through signoff sim, each corner). The direct Newton iteration from all-zero node voltages still
   fails before the gmin stepping, because at that initial guess the PD pin is at 0 V too and the clamps are off.
   A .nodeset of the supply and PD pins did not change that, nor did 400 iterations in place of 100 (itl1, an
   .op copy of the +0.9 FS deck at fast). The modulator and wakeup benches now fail when
   the log shows source stepping failed or a transient operating point. The clamps add 20 devices to integ1,
   which still passes DRC and LVS (signoff run of signoff/integ1.toml).

Floating plates in the block benches
   The int1_step, int2_step and int1_offset benches put only clockgen and powergate through a power-down pulse
   at the start and held PD low on the integrators and the bias. clockgen holds every phase off in power-down,
   so with the clamps off the plates of Cs1, Cs2 and every DAC unit touched only capacitors and off switches.
   Dynamic and true gmin stepping and source stepping failed, and ngspice fell back to a transient operating
   point that left those plates at 0.11 to 0.42 V in place of VCM. This happened at tt and slow in all three
   benches, in every sample of int1_offset. At fast, where the leakage at 85 C gives the plates a path, all
   three converged. The logs named no node, and the plates were found in the initial transient solution that
   they print. The three benches now release one PD for every block 50 ns after the start, through
   1 kOhm as on the modulator pin, and rst still falls three clocks later. The bias settles within 65 ns of
   the release, long before the reset ends.

   The ota2_hold bench holds phi1 with the logic reset low, where the comparators' top plates touch only the
   gates of their input pairs, and its operating point failed at slow (-40 C). The bench now holds lrst high,
   so the comparators' wake-up precharge ties those plates to VDDSW. They do not load v2 in phi1.
   comparator_decision started with every phase low and failed at slow the same way. It now starts in phi2
   with phi2 and phi2d high, as quantizer_thresholds does, and reads a decision of 1.944 ns at slow and
   1.366 ns at tt, as before (signoff sim at each corner, schematic, commit 1e77338).

   Every corner of the four benches, and every sample of int1_offset, now converges in dynamic gmin stepping
   without source stepping or a transient operating point. ota2_hold at fast converged directly, before and
   after. The figures below are signoff sim runs at one thread, before on commit d42f1f6 and after on commit
   0045217, with the extracted integ1 in int1_step and int1_offset and the other blocks on their schematics.
   int1_step took 441, 724 and 410 CPU s at tt, slow and fast against about 545, 994 and 528 s before.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Figure (before, after)
        - tt
        - slow
        - fast
      * - int1_step settling (ns)
        - 86.01, 86.01
        - 132.39, 132.88
        - 66.25, 66.25
      * - int1_step step error (%)
        - 0.041, 0.046
        - 0.438, 0.439
        - 0.285, 0.301
      * - int2_step settling (ns)
        - 128.24, 128.25
        - 184.98, 184.98
        - 99.87, 99.87
      * - int1_offset mean and sigma, 5 samples (mV)
        - 0.255 and 0.521, 0.255 and 0.521
        - 0.243 and 0.457, 0.244 and 0.457
        - 0.264 and 0.579, unchanged
      * - ota2_hold phase margins, differential and common mode (deg)
        - 78.89 and 66.25, unchanged
        - 80.89 and 67.01, 80.89 and 67.00
        - 76.85 and 65.71, unchanged

Time stepping from a converged operating point
   With the plates clamped, every lever was tried again on 48 clocks after release with DC inputs of +0.9, -0.9,
   +1.1 and -1.1 FS at slow and fast. The runs were signoff sim runs of copies of the bench decks (logic with the
   former d_lut swappers, extracted integ1), with up to 16 simulations sharing the 8 cores, so the CPU times are
   high against a quiet machine. A stop depends on the whole step history: in a copy of the deck that stopped at
   fast, several single changes (trtol 1, chgtol 1e-16, maxord 1, reltol 1e-4, abstol 1e-10, trap) each ran past
   the stop once, while the same deck with the landed pulse markers stopped there too. So only whole sets of runs
   are counted below.

   .. list-table::
      :header-rows: 1
      :widths: 40 60

      * - Lever
        - Outcome
      * - one PWL marker with corners every 1 ns for 24 ns after each clock edge, xtrtol 7
        - all four runs at fast stopped at 0.78155 us, 0.3 ns into the first CLK rise after release; three of
          four at slow stopped 22 ns after a CLK rise, at 1.97, 4.71 and 7.05 us
      * - the same with chgtol 1e-16
        - +0.9 FS at slow stopped at 0.818 us, 37 ns into the first decision after release, which crawled (see
          First decision after a release); the comparators now precharge at wake-up
      * - the same with the wake-up precharge
        - the four runs at fast passed the first clock, but +0.9 and +1.1 FS at slow stopped at 4.6875 and
          8.2031 us, exactly at a CLK rise, after a 10 ns step through the quiet end of phi2
      * - breakpoints also 3, 2 and 1 ns before each edge, chgtol 1e-16
        - a copy ran past the stop at 4.6875 us, but the slow runs took over 28 CPU minutes each for fewer than
          53 clocks, so they were ended
      * - the same with chgtol 1e-15
        - -1.1 FS at slow stopped at 0.5349 us, while VDDSW rose after release
      * - the same with the default chgtol (adopted for the sine and DC runs)
        - held all four inputs at slow, 453 to 471 points a clock and 924 to 955 CPU s a run, decimated means
          0.8989, -0.8994, +1.000 and -1.000 FS, no conservation miss; in a .ci/run of commit 613a098 (the final
          circuit, stopped by hand) the sine at fast stopped at 18.761 us and the wakeup run at fast at 11.340 us,
          each 11.4 ns after a CLK rise, before phic rises (see Stops at fast and a capacitance floor), where the wakeup runs at tt and slow
          passed; in the .ci/run of commit 997e9d7 the sine at fast stopped at the same instant, after 505
          points a clock, and the sines at tt and slow ran to their end at 509 and 492 points a clock in 3,632
          and 3,356 CPU s (tracking error 0.096 and 0.084% FS, no conservation miss)
      * - the same with trtol 1, xtrtol unset (adopted for the wakeup runs)
        - in the .ci/run of commit e20dd25 the wakeup runs held at every corner with the figures of before, and
          +0.9 FS at fast gave 0.205% FS with no conservation miss, but at 811 points a clock and 1,832 CPU s,
          twice the cost; +0.9 FS at slow stopped at 0.536 us as VDDSW rose, +1.1 FS at fast and the sine at
          fast (10.168 us, 11.6 ns after a CLK rise) stopped too, and the sines at tt and slow had taken 71 CPU
          minutes without ending when the run was stopped for time

   The markers (benches/macro.sp) put a breakpoint every nanosecond from 3 ns before each clock edge to 24 ns
   after it, so no step longer than 1 ns enters an edge and no step carries a latch across one. The sine and DC
   decks set xtrtol to keep trtol at 7, and the wakeup deck leaves it at the 1 that ngspice sets for a circuit
   with XSPICE devices, because that run must hold at every corner and is a quarter as long. The former pulse
   markers cost about 1,300 points a clock. Neither lever that was cheap enough for CI held the sine at fast,
   and the DC runs stay outside CI (make fullscale).

Stops at fast and a capacitance floor
   The stop of the sine at fast was traced on copies of the deck of the .ci/run of commit 997e9d7 (extracted
   integ1, one thread each, plain ngspice runs with every node saved from 18.70 us). The copy stopped at the
   same instant as CI, 18.7614 us, so the stop repeats. The last accepted point is 11.443 ns after the CLK
   rise, before phic rises (12.4 ns after a CLK rise at fast, clockgen_phases on the schematic), not during a regeneration as
   first written. At that point only clockgen moves: the output of phic's delay cell (xdly_c1) switches, and
   with it pc_mid, the internal node of the two-high NMOS stack of phic's NAND, whose bottom device the
   delay cell turns on. Singular-matrix warnings at static clockgen nodes (en2) came just before. ngspice
   gave no trouble node.

   .. list-table::
      :header-rows: 1
      :widths: 40 60

      * - Change to the copy (fast)
        - Outcome
      * - none
        - stopped at 18.7614 us, as in CI
      * - sparse solver in place of KLU
        - passed 18.76 us. Whole runs of the bench with that deck then stopped: the sine at 30.09 us,
          +1.1 FS at 7.43 us and -1.1 FS at 8.21 us, each 11.4 to 12.6 ns after a CLK rise. +0.9 and
          -0.9 FS held, at 0.205 and 0.089% FS, 496 and 500 points a clock and 1,270 and 1,276 CPU s, with no
          conservation miss (signoff sim runs with five runs sharing the machine). The sparse solver cost 15%
          more CPU time to 18.8 us (975 against 845 s).
      * - ``rshunt=1e12``
        - stopped at 7.044 us, 12.6 ns after a CLK rise
      * - an ideal resistor in place of rppd in every delay cell
        - stopped at 5.872 us, 12.5 ns after a CLK rise, so the resistor model is not the cause
      * - an ideal capacitor in place of the MIM in every delay cell
        - passed 18.8 us. The whole run with that change stopped at 30.482 us, 13.2 ns after a CLK rise, and
          -1.1 FS at fast (signoff sim of the bench) at 6.262 us, 12.5 ns after a CLK rise
      * - no markers, either solver
        - stopped at 0.78155 us, 0.3 ns into the first CLK rise after the release

   A stop of the same form comes on clockgen and powergate alone, on their schematics: a copy of the
   clockgen_phases deck at fast with reltol 1e-3 and a 10 ns maximum step stops 0.3 ns into the first clock edge after the release, in 6 CPU s, with "trouble with
   node clk". There the CLK edge, through the gate-drain capacitance of the bottom device of the three-high
   input stack, lifts the stack's lower internal node above the upper one (gate_mb 1.138 V against gate_ma
   1.133 V), so the drain and source of the middle device swap during the edge. These nodes carry only the
   devices' own junction and overlap capacitance. The deck was then run with release times spread over 12
   values, each covering about 16 clock edges after the release:

   * 1 fF on gate_ma and gate_mb: 12 of 12 held
   * 20 fF on clk: 11 of 12 held
   * 50 fF or 100 fF on clk: 12 of 12 held
   * ``cshunt`` of 1 fF on every node: 11 of 12 held
   * reltol 1e-4 or maxord 1: the base case held (the spread was not run)
   * 200 Newton iterations a point, a larger gmin, abstol or vntol: no change
   * truncation-error control off (xtrtol 1000): the stop moved by 6 ns

   The whole circuit with 70 fF on clk and no markers still stopped, at 0.78786 us, 6.6 ns after that edge.
   So other internal nodes of the same form remain, among them pc_mid. The likely cause is the internal nodes
   of stacked gates whose bottom device an edge switches, where nothing but the devices' own capacitance
   holds the node. A last copy of the whole circuit tested this: 1 fF on each of clockgen's 15 stacked-gate
   internal nodes (no other change). It did not hold. With the markers it stopped at 3.527 us, 11.6 ns after a
   CLK rise. Without them it stopped at 1.174 us, 2.2 ns after a CLK rise. So capacitance on those nodes alone
   is not the mend.

   Every stop, here and in the earlier trials, ends on a step of 1.25e-20 s, an eighth of the smallest step
   that ngspice allows with the 10 ns maximum step (1e-19 s). The last cut was therefore a failed Newton
   iteration at the smallest step, not a cut by the truncation error, and the singular-matrix warnings just
   before each stop are those iterations: the matrix was singular at every step that was tried. ngspice-45
   names no node for that failure, so it prints "cause unrecorded". The warnings name a different node in each
   run (en1, en2, the capacitor node of a delay cell, a comparator plate, a DAC node of integ1, the inner node
   of a ladder resistor). A matrix that stays singular at a step of 1e-19 s, where every capacitance dominates
   its node, points to a node that has no capacitance at that instant or to an entry that is not a number. The
   element itself was not found: this ngspice build reports neither.

   Whole 200-clock sines at fast were then run on copies of the deck of commit d1cb88d, one change each (plain
   ngspice, one thread each, up to twelve simulations sharing the 8 cores; schematic with the extracted integ1):

   .. list-table::
      :header-rows: 1
      :widths: 40 60

      * - Change to the copy (fast)
        - Outcome
      * - maxord 1
        - stopped at 5.871 us, 11.4 ns after a CLK rise
      * - reltol 5e-4
        - stopped at 24.416 us, 2.4 ns after a CLK fall
      * - trap in place of gear
        - stopped at 46.106 us, 12.3 ns after a CLK rise
      * - reltol 1e-4
        - held, 911 points a clock and 6,217 CPU s, no conservation miss
      * - ``cshunt=1e-15``, 1 fF from every node to ground
        - held, 501 points a clock and 3,514 CPU s, no conservation miss

   cshunt puts a floor of 1 fF under every node, which is less than the wire of any drawn net, and costs no
   time points. All the runs of this paragraph and the next are of the schematic with the extracted integ1.
   With it the DC runs at fast held all four inputs: 0.193 and 0.089% FS at +0.9 and -0.9 FS,
   +1.000 and -1.000 FS at +1.1 and -1.1 FS, 481 to 492 points a clock, no conservation miss. At slow +1.1 and
   -1.1 FS held, but +0.9 FS stopped at 0.5316 us as VDDSW rose and -0.9 FS at 18.384 us, 24.6 ns after a CLK
   rise, each after singular-matrix warnings at the inner node of the quantizer's top ladder resistor (xr15).
   A copy of the first of these, which stops in 42 s, ran past the stop with a floor of 0.1, 3 or 10 fF in
   place of 1 fF or with rshunt 1e12 added, so it is again one event of the step history. These were signoff
   sim runs of signoff/fullscale/fullscale.toml on copies with the option. The committed decks without it
   (make fullscale on commit d1cb88d) had held all four inputs at slow (0.107 and 0.065% FS, +1.000 and
   -1.000 FS) and +0.9 FS at fast (0.205% FS), and stopped at fast on -0.9, +1.1 and -1.1 FS (2.355, 7.433
   and 8.215 us, 11.4 to 12.6 ns after a CLK rise).

   The sine with the floor stopped at tt, however, at 25.407 us, 16.8 ns after a CLK rise (signoff sim of a copy
   of the bench with the option), after a singular-matrix warning at the noise node of a tap switch of
   comparator 7. That node belongs to the kit's PSP model. With induced gate noise on (swign = 1 in every
   model card of the kit) each device carries an internal node NOI with a conductance of 1/mig, where mig is
   divided by the ideal channel conductance, so in a device far in cut-off the entries of that row can
   underflow or stop being numbers. The node holds 0 V in a transient and matters only to a noise analysis.
   Copies were run with the switch turned off in all 1,110 device models of the deck (an altermod of swign to 0
   before the run). The 42 s copy of the wake-up stop at slow ran past it, and the sine at tt with the floor ran
   past its stop at 25.407 us to beyond 28 us, where its end was not awaited. The sine at fast without the floor, however, stopped at 18.7614 us, the
   instant of the deck with the kit's cards, so the noise node is not the cause of the stops at fast. What
   makes the matrix singular there is still not known.

   Last, both changes were put in together: the 1 fF floor in the sine and DC decks and the noise switch
   turned off in all 1,110 device models (signoff sim runs of copies, one thread each, schematic with the
   extracted integ1). The DC runs at fast held all four inputs (0.193 and 0.089% FS at +0.9 and -0.9 FS,
   +1.000 and -1.000 FS at +1.1 and -1.1 FS), and at slow +0.9, +1.1 and -1.1 FS held (0.059% FS, +1.000 and
   -1.000 FS), each at 474 to 493 points a clock and about 870 to 900 CPU s, with no conservation miss. At
   slow, however, -0.9 FS stopped at 18.384 us, the instant of the floor alone, after singular-matrix warnings
   at the inner node of the quantizer's ladder resistor xr2, and the sine stopped at 10.9623 us, after warnings
   at the inner node of xr13. That node is an internal node of the kit's rppd model. A lone rppd swept from
   -200 to 200 V on every terminal gave numbers at every point (a DC sweep), so the model is not shown at fault
   either. The sines at tt and fast with both changes were not run to their end. The combination trades the
   stops at fast for stops at slow.

   Neither the floor, the noise switch nor both together are adopted, because each trades one stop for
   another or leaves the stop at fast, so the committed decks keep the time stepping above. The sine at fast and the DC runs that
   stop stand in signoff/pending.

Newton attempts in the clock stacks
   ngspice-45 restarts a failed time step from the failed Newton iterate of the kit's PSP103 devices, so one
   diverging attempt can end a run with "timestep too small" (tool notes). With the third OTA1 attempt above, the
   wakeup bench at fast, which had run its 20 us before, stopped at 16.027 us, 11.5 ns after a CLK rise
   (signoff sim of wakeup at fast, extracted integ1, on a copy of commit 95cba7a with that OTA1). Failed attempts come most where a stack's internal node is
   precharged from the output and then switched from below. A copy with the CLK device of clockgen's input stack
   at the output end, the two pdb devices below it, and c1, the later input of phic's NAND, at its output end
   ran that wakeup at fast to its end (ready 2.73 us, cm_level 12.9 mV, reset margins 7.08 and 763 ns), with
   strobe_after_decision 12.66 ns, strobe_before_feedback 178.5 ns and powerdown 131.65 nA at fast (signoff sim
   of each at fast on the circuits of commit a31d193, extracted integ1). In the .ci/run of commit a31d193, which held both changes, int2_step at slow then reached its
   operating point only by ngspice's transient fallback, while the same bench with the old stacks converged in
   dynamic gmin stepping (signoff sim at slow on a copy of commit a31d193 with the old stacks, extracted
   integ1). The stacks are not changed.

Stops of the sine after the ladder change
   ngspice-45 restarts a failed time step from the failed Newton iterate of the kit's PSP103 devices, and no
   option of ngspice-45 resets that retry point, so a diverging attempt ends a run with a time step too small
   and any change to the circuit moves where that happens (tool notes). With the quantizer's inner ladder
   segments 4.2% longer (Threshold gain and comparator offset), the whole circuit differs from that of
   commit d42f1f6 in the ladder's sixteen segments alone (9.04 um, the seven inner ones 9.75 um, against
   9.35 um), and in the .ci/run of commit 3ab7a28 the 200-clock sine
   stopped at tt at 16.813 us, 16.2 ns after a CLK rise, and at fast at 12.121 us, 11.4 ns after a CLK rise
   (the run was ended before the sine at slow finished). The sine at tt had run to its end in the CIs of commits
   016520f, d42f1f6 and a31d193. function_tt, function, active_current and code_conservation stand in signoff/pending with reasons that
   start with 'tool:'. The own check is the same deck with reltol 1e-4 in place of 1e-3, run outside CI with
   the modulator bench's own measurement (python3 -m weldsm.modulator_bench --deck on a copy, at tt, with
   the netlist of the .ci/run of commit 3ab7a28, extracted integ1; the .ci/run of commit 83ffe93, whose circuits and decks are the
   same, stopped at the same instants). It ran to its end:
   0.0836% FS tracking error, 250.6 uA active current, no conservation miss, 921 points a clock and 4,896
   CPU s, with the CI sharing the machine. The sine at slow in that CI ran to its end at 0.0897% FS, 492 points
   a clock and 2,635 CPU s.

Long decoupling devices
   The VDDSW decoupling was four PMOS of L = 10 um. A run of one comparator with clockgen and powergate
   stalled with them and completed with L = 2 um devices or with MIM capacitors, while the run of all
   eight comparators stalled with either until the breakpoints were added. The decoupling is now four
   PMOS of L = 2 um with the same gate area.

Junction areas read by truncated names
   The modulator bench read the junction areas from ngspice's ``show`` and kept them by device name. show
   cuts names to 20 characters, so the modulator's MOS devices collapsed onto 11 names (``mos_devices = 11``
   in the .ci/run of commit b1c0b1e) and a zero area could hide behind a repeated name. The bench now checks
   every column that show prints and counts them (996 devices, none without area, in the .ci/run of commit
   4db7b82 at each corner).

CPU time of the whole-circuit run
   The deck asked ngspice for ``rusage cputime``, which printed nothing in a batch run under the bench, so no
   CPU time was recorded (the .ci/run of commit b1c0b1e). The bench now takes the CPU time of the ngspice process from the operating system
   and prints it with the number of time points.

make benchmark on a bench with pending rows
   make benchmark on commit d1cb88d ran the typical sine to its end (3,396 CPU s, 508.9 points a clock,
   0.096% FS) and then failed, because it took signoff sim's exit status as the run's: signoff sim exits
   non-zero while any row of the bench is unmet or has no value, and the modulator bench holds the agreement
   row, which has no value until the model is built. The target now keeps the log whatever the exit status,
   and fails unless the run printed its three figures and met its function row; which rows may stay unmet is
   left to signoff run and signoff/pending.

CI time on a slower machine
   The .ci/run of commit 6533814 (extracted integ1) passed in 7,689 s on an 8-core machine on which the sine at
   slow took 5,730 CPU s, against 2,635 s for the same run on the machine of the earlier CIs, and a CI with a
   limit of 7,200 s was ended in its spec check. signoff starts the benches in the order of the rows, so the
   model's 15 samples, each seven block benches at once, took the 8 jobs first. The sines at tt, slow and fast
   started 426, 754 and 756 s into the spec check, and the one at slow ended 6,527 s into it. The planted fault
   that moves sfdr then ran the model's 15 samples again, in two rounds, for 1,015 s (run folders of that
   .ci/run).

   .ci/run now gives signoff at least 18 jobs, so the three sines start with the model's samples, and runs the
   configurations side by side. The modulator bench starts ngspice at nice -10 where the system allows it, and the
   model bench starts its block benches at nice 10, so each sine keeps a core while the other benches share the
   rest. A replay of that run's job times under these rules (processor sharing by nice weight on 8 cores, a script
   run outside the project on that run's folders) ends the spec check with the sine at slow, 5,773 s in. The
   time-outs of the long benches were raised to suit: model 60 minutes, wakeup 180, and int1_step, int1_offset and
   quantizer_thresholds 90. The .ci/run of commit 74bd448 (extracted integ1) on the same machine, with nothing
   else running, passed in 6,836 s with 48,218 CPU s. It spent 108 s before the checks, 5,927 s in the spec check,
   which the sine at slow ended (started 9 s in, 5,908 CPU s), and 801 s in the faults check, whose model samples
   now run in one round. The longest other runs took 3,362 s (wakeup), 2,887 s (int1_step at slow) and 1,975 s
   (quantizer_thresholds) of wall time.

   The wakeup bench now ends at 12 us in place of 20 us. The records of that .ci/run cut at 12 us give the same
   ready times, bias currents and reset margins at every corner (extracted integ1), and cm_level within 0.15 mV
   (14.26, 15.29 and 12.75 mV at tt, slow and fast, against 14.40, 15.26 and 12.75 mV), through
   weldsm.wakeup_post. A run of the 12 us deck at fast gave 2.338 us and 12.75 mV in 1,342 s against 2,292 s
   (signoff sim on a copy of commit 6533814, extracted integ1). Cut at 10 us the same records moved cm_level by up
   to 1 mV and the ready time at tt and slow, because the mean of the last 2 us follows the code pattern, so the
   run is not cut further.

   Two looser truncation tolerances were run on the 200-clock sine at every corner (signoff sim on copies of
   commit 6533814, extracted integ1, one thread each, up to six runs sharing the machine). With xtrtol 20 the sine
   stopped at 43.766 us at tt, 14.086 us at slow and 13.293 us at fast. With xtrtol 12 it stopped at 18.764 us at
   tt and 51.184 us at fast, and ran to its end at slow with 0.0775% FS, no conservation miss, 445 points a clock
   and 5,430 CPU s, against 5,730 CPU s with xtrtol 7. The decks keep xtrtol 7. A 6 us copy of the sine at slow
   took 219 s of wall time on four threads against 435 s on one, at 3.8 times the CPU. Every run keeps one thread,
   which the job count assumes. On 6 us copies at slow, the markers every 2 ns in place of 1 ns from 12 to 24 ns
   after each edge stopped the sine at 1.974 us, with or without a 40 ns maximum step, and the 40 ns maximum step
   alone saved 3% of the points (468.7 against 482.1 a clock), so neither is taken. The 6 us copies too ran
   through signoff sim on copies of commit 6533814 with the extracted integ1.

First integrator, drawn
-----------------------

Transistor fingers in the extraction
   Magic extracts every finger of the drawn integ1 as a device of its own: 756 transistors against the
   schematic's 261, with 2,693 wiring capacitors. int1_step took 873 CPU s at tt on that netlist against
   350 s on the schematic, and the whole-circuit runs would have grown by about half. make layout now joins
   the fingers of each transistor (same model, length, gate, bulk and pair of source and drain nets) into one
   device with the summed width, junction areas and perimeters kept on their nets, and ng set to the count
   (weldsm/extraction.py). The joined netlist has 261 transistors and every capacitor of Magic's, and
   int1_step took 409 s on it, settling in 85.7 ns against 83.2 ns on Magic's netlist (signoff sim runs at tt,
   one thread, with other runs sharing the machine). ota1_loop at tt gave a phase margin of 80.7 deg on the
   joined netlist and 79.9 deg on Magic's, and a common-mode margin of 92.5 and 94.0 deg. signoff/weldsm.toml
   simulates the joined netlist and signoff/integ1.toml Magic's own.

Wire loads and LVS
   signoff's LVS refuses ideal elements, so the estimated wire loads of integ1 and of OTA1 (cparasitic, 11 fF
   on OTA1's folding nodes and CMFB control) went when integ1 was drawn. The ota1_noise bench, which
   simulates OTA1 alone on its schematic, now runs without them.

Integrator step on the extraction
   On the drawn integ1 the step of int1_step was 0.49% from 125 mV at slow against 0.007% on the schematic,
   still within the 1% of its row (signoff sim at slow on Magic's netlist of the drawn integ1). The wiring over the capacitor
   arrays adds to Cint1 and to the DAC units in different amounts (sump to fbp alone is 77 fF), which would
   move the ratio, but this was not confirmed by a run.

Coupling capacitors and the whole-circuit runs
   On the joined netlist the dc runs of the whole circuit took 2,244 to 2,409 CPU s for 64 clocks, against
   1,600 to 1,720 s on the schematic, with 1,268 to 1,278 points a clock against 1,219 to 1,224 (.ci/run of
   commit c4f95f5, stopped before its sine runs ended). The points rose by 4% and the cost of a point by a
   quarter. Of Magic's 2,555 coupling capacitors 2,044 are under 1 fF and hold 292 fF of the 3,370 fF of
   coupling, yet each adds matrix entries. make layout now moves every coupling capacitor under 1 fF to
   ground at both of its nets. ota1_loop at tt (80.71 deg against 80.71) and ota1_hold at fast (64.80 deg
   against 64.78) and int1_step at tt (85.7 ns on both) did not move (signoff sim runs).

Full scale on the extracted integ1
   In the same .ci/run the -0.9 FS run at fast stopped with a time step too small at 14.86 us, 36 clocks
   after release, while the other three dc runs held (0.021, 0.046 and 0.144% FS, no conservation miss).
   With the schematic integ1 the same run had held. The dc runs now stand outside CI (make fullscale), since
   CI with them was heading for an estimated 115 minutes against the 60 it is allowed. make fullscale on
   commit e6b13ca, with the small coupling capacitors grounded, held all four runs: 0.046 and 0.039% FS at
   +0.9 FS and 0.132 and 0.327% at -0.9 FS (slow and fast), no conservation miss, 1,268 to 1,279 points a
   clock and 2,226 to 2,393 CPU s with seven simulations sharing the machine. So grounding the capacitors did
   not lower the cost of a point measurably, and one passing run does not show that the stop is gone.

Output common mode of OTA1 on the extraction
   On the extracted integ1 the settled output common mode of OTA1 sat 14.3, 15.4 and 13.5 mV from VCMO at tt,
   slow and fast after wake-up, against 5.0, 5.9 and 12.4 mV on the schematic, still within the 20 mV of
   cm_level. Because the wake-up time counts until both common modes are within 20 mV, it rose to 1.75 us at
   slow and 2.34 us at fast (0.97 and 0.58 us on the schematic), within the 3 us of wakeup but over the
   1.5 us stretch (.ci/run of commit e6b13ca). OTA1's common-mode feedback is a switched-capacitor network of
   100 fF sense and 50 fF refresh capacitors whose plates now carry wiring capacitance, which would move the
   charge that it balances, but no run has yet separated that from the loss of the estimated wire loads.

Tracking error on the extraction
   With the extracted integ1 the -6 dBFS sine tracked with 0.157% FS error at tt and 0.102% at slow, against
   0.053 and 0.050% on the schematic, within the 1% of function (.ci/run of commit e6b13ca). The runs took
   6,300 and 6,285 CPU s with 1,305 and 1,298 points a clock. The cause of the larger error has not been
   traced; the summing nodes' 300 fF of wiring against the schematic's 20 fF estimate lowers the first
   integrator's feedback factor, and the step error at slow rose from 0.007 to 0.44%.

DAC1 units on the extraction
   dac1_unit_sigma read 1.28% on the extracted integ1 against 0.071% on the schematic (5 samples at tt, .ci/run
   of commit e6b13ca). The bench read each p unit on sump alone while the n plates of the other seven units stayed
   on the driven reference and added their coupling to sump, so every unit read high by the same few fF and the
   spread held the wiring of the others. Each unit is now taken as its differential weight, the change of sump's
   charge less that of sumn's against the all-zero code. On the extraction the eight weights spread 0.337% with
   mismatch off and 0.349% with the kit's matching (signoff sim of dac1_units at tt, nominal and 5 samples),
   against 0.588% for the single-ended reading of the same extraction. The remaining spread is the drawn wiring,
   which the hand-drawn integ1 must bring under 0.1%.

The vrefn half of the DAC1 units
   dac1_units drove vrefp alone and held vrefn at ac ground, so a unit's switches to vrefn carried no signal and
   a unit whose n plate never reached vrefn weighed the same as the others. The bench now drives vrefp and vrefn
   in antiphase by half a volt each, and each weight is the change of the differential charge per volt of
   vrefp - vrefn. In a copy of commit f585ec9 with xgn3 (unit 3's n-plate switch to vrefn) deleted and the layout
   redrawn, unit 3 read 373.8 fF against 505.3 fF on the intact drawing, with the other seven at 506.7 to
   511.8 fF (signoff sim of dac1_units at tt, no mismatch, extracted integ1). The floating plate's own wiring keeps
   it a little under the three quarters of an ideal unit.

Operating points of dac1_units at slow
   At slow all ten integrating-phase analyses of dac1_units fell back to a transient operating point, because the
   Cs1 bottom plates, joined by phi2d, and the CMFB control node of OTA1 hold charge only. The bench gives each a
   10 MOhm path, the control node to its switched-capacitor steady state as in the loop benches, and every
   operating point now converges in gmin stepping at tt, slow and fast (signoff sim of dac1_units, commit
   f585ec9, extracted integ1). sum_ff at slow read 2,761 fF from the transient operating points and reads
   2,719 fF now.

Settling from a short deck
   int1_step stretches one phi2 to 2 us and took 539 CPU s at tt and 997 s at slow (signoff sim on the tree of
   commit d42f1f6, extracted integ1). int1_settle runs two clocks from a reset in phi1 and reads the tail from
   successive differences, so it needs no final value. Its phases come from sources at clockgen's edge times,
   which a copy of clockgen_phases that also printed each edge's delay from its CLK edge gave at tt, slow and fast
   (signoff sim, schematic clockgen), and the corner's supply picks its timing. It took 64 CPU s at tt, 75 s at
   slow and 64 s at fast with the machine fully loaded (signoff sim of int1_settle, commit 3fe23e5, extracted
   integ1). It settles in 86.2 ns at tt and 137.7 ns at slow, against 86.0 and 132.4 ns in int1_step. At slow its
   phi2 rises 11.0 ns after the CLK fall, 1.2 ns later than clockgen drives it in int1_step, whose phases carry
   the two integrators' switches in place of the 1 pF of clockgen_phases. The rest of the difference was not
   traced. At slow the output overshoots its final value by 5.3 mV after slewing and the tail approaches it from
   the far side, which the first version of the measurement, written for a tail from one side, refused as a tail
   of one difference. The tail is now the run of differences whose local time constant lies within 20% of that of
   the last six before the noise floor. At the start of the transfer the output first moves 123 to 143 mV against
   the step before it slews. Below the floor of the tail the output drifts back against the step by 0.05 to 0.2
   uV/ns at the end of the half period, decaying with about 45 to 57 ns, while its common mode rises by 15 to 30
   mV through the phase. Taken as a tail of its own, the drift would leave a further 24 to 71 ppm of the step at
   the opening of phi2. Its cause was not traced, and residual_ppm is that of the main tail alone.

Fast sine run on the extraction
   In the .ci/run of commit e6b13ca the sine run at fast ended, but the bench's reader refused its record
   because the time did not increase. The record held four samples at 33.207125 us with equal printed times:
   wrdata printed nine significant digits, so steps under 0.1 ps printed as one time. The benches now set numdgt to 15, and the reader keeps the last of equal times and
   fails only on a time that goes back.

Model
-----

The model (weldsm/model.py) runs the plan's loop clock by clock with the RTL's encoder tree and takes every
circuit figure from the model bench's own block benches at its corner and sample: OTA1 and OTA2 gain at three
output levels (ota1_swing, ota2_swing), the integrating-phase loop crossover of OTA1 (ota1_loop), its .noise
estimate and white floor (ota1_noise), the first integrator's slew rate and tail (int1_settle, one clock), the
DAC1 unit weights, zero-code charge and the integrator's capacitances with the kit's matching (dac1_units), and
the eight thresholds (quantizer_thresholds with a 20 mV ramp step). kT/C is that of Cs1 and DAC1 at the
corner's temperature, and of Cs2 and DAC2 at their drawn values. SNDR is taken over bins 2 to 512 of a
Hann-windowed record of 65,536 clocks with the tone on bin 101 (3.945 kHz, -3 dBFS), and SFDR against the
largest three-bin group in that band. With every term on and 5 samples a corner (signoff sim of model, commit
09dab78, extracted integ1):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (model)
     - tt
     - slow
     - fast
   * - SNDR, DEM on (dB)
     - 78.65 to 79.49
     - 79.42 to 80.40
     - 77.52 to 78.60
   * - SFDR, DEM on (dB)
     - 92.9 to 95.5
     - 93.0 to 96.1
     - 89.7 to 93.8
   * - SNDR and SFDR, DEM off (dB)
     - 59.3 to 60.9, 59.5 to 61.4
     - 59.9 to 62.3, 60.2 to 62.7
     - 58.4 to 59.8, 58.7 to 60.2
   * - kT/C and OTA1 noise at the input, in band (uV rms)
     - 15.95, 22.1 to 22.4
     - 13.42, 20.2 to 20.6
     - 18.35, 24.0 to 24.7

The .ci/run of commit 83ffe93 on a clean clone gave the same figures to the second decimal. A model run took
122 to 219 CPU s, 72 to 76 s of it in the quantizer's ramp and 22 to 84 s in int1_settle, the
other blocks 1 to 23 s each and the model itself 3 s.

Noise gain of OTA1
   The plan and the review of the drawn integrator referred OTA1's input noise to the modulator input with
   (Cs1 + DAC1 + Cin)/Cs1, where Cin is the input pair's gate capacitance, which gave 3.6. The pair's gate stays
   on the summing node in both phases, so at low frequency it carries no charge from one clock to the next. Only
   what phi2 switches onto the summing node does (Cs1, DAC1 and the top-plate wiring). A copy of int1_offset with
   a 1 mV source in series with OTA1's input moved the integrator's input-referred offset by 2.003 mV (signoff
   sim at tt, schematic, commit d42f1f6). The model therefore refers OTA1's noise by switched_ff over Cs1 from
   dac1_units (2.04 at tt on the extraction), and the pair's capacitance enters through the folded thermal term,
   whose bandwidth is the integrating-phase loop's crossover from ota1_loop.

OTA1 noise and the stretch row
   With the referral above, OTA1 gave 22.1 to 22.4 uV at the input at tt and 24.0 to 24.7 uV at fast, and the
   stretch row sndr_stretch read 77.52 dB at fast in two of five samples against 78 dB (signoff sim of model,
   commit 09dab78). The .noise estimate at fast was 9.12 uV from 1 Hz to 20 kHz, 90% of it flicker, and per
   device (output noise from 78 Hz to 20 kHz, a plain ngspice copy of the ota1_noise deck at fast, schematic,
   commit 95cba7a) the input pair gave 46%, the top sources 28%, the sinks 14% and the
   trim devices 12%. The earlier objection to a wider pair, its gate on the summing node, does not hold for the
   flicker term, which the noise gain above carries; the pair's capacitance enters only through the folded
   thermal term. Copies of ota1_noise at fast (schematic, commit 95cba7a) gave:

   - top sources at 115.2/4 um and trims at 24/4 um with their 12/4 um reference diode (four times the area at
     the same W/L): 7.73 uV;
   - the same with the pair at 192/3 um: 7.54 uV, the white floor up from 13.2 to 14.8 nV/rtHz;
   - the same with the pair at 288/2 um: 6.39 uV, white floor 11.8 nV/rtHz (5.98 and 5.38 uV at tt and slow);
   - the last with sinks at 8 um: 6.32 uV, but the sink current fell and the output common mode sat 146 mV
     above VCMO.

   Three of them were run through the model at fast (signoff sim of model, 5 samples, each on a copy of commit
   95cba7a with integ1 redrawn by make layout from the changed netlist; model figures, DAC1 units from that
   extraction):

   .. list-table::
      :header-rows: 1
      :widths: 34 22 22 22

      * - Attempt (fast)
        - SNDR (dB)
        - SNDR, DEM off (dB)
        - OTA1 at the input (uV)
      * - 1: top sources and trims at four times the area
        - 77.80 to 78.98
        - 58.44 to 59.01
        - 21.7 to 22.5
      * - 2: as 1, with the pair at 192/3 um
        - 78.09 to 79.24
        - 54.54 to 55.11
        - 20.7 to 21.5
      * - 3: as 1, with the pair at 288/2 um
        - 78.45 to 79.56
        - 55.55 to 56.39
        - 18.6 to 19.3

   The third met the stretch row at every corner in a clean-clone .ci/run of commit a31d193 (lowest of five
   samples 79.60, 80.40 and 78.54 dB at tt, slow and fast; OTA1 loop at fast 65.8 dB, 74.3 deg, 14.8 MHz;
   swing gain 64.0 dB), but that run failed: the first integrator's full-scale step on the redrawn integ1 was
   0.82% at tt and 1.12% at fast against the 1% of int1_step_size (extracted), against 0.05% at tt with the same
   OTA1 on the schematic integ1 and 0.10% at tt with attempt 1 on its own redrawn and extracted integ1 (signoff
   sim of int1_step at tt on commit a31d193 and on a copy of it). layout/integ1.py places and routes from the netlists, so a wider pair moves every channel,
   and the DAC1 units' spread on that extraction rose from 0.337% to 0.473% (dac1_unit_sigma_extracted
   in the .ci/runs of commits 83ffe93 and a31d193),
   which lowers the DEM-off figures. The same run's sine at slow stopped with a time step too small at
   73.461 us. None of the three is adopted: OTA1's sizes wait for the integrator drawn by hand, whose wiring
   does not follow the netlist, and sndr_stretch stands in signoff/pending.

Gain curves with mismatch
   ota1_swing looked for the offset that holds +0.28 V on a sweep from 0 to +20 mV and the one that holds
   -0.28 V on a sweep from 0 to -20 mV, and read the middle gain at zero offset. With mismatch a sample's offset
   can put both points on one side of zero, and the first sample that the model bench ran failed its measure.
   The bench now finds all three points on one sweep over both signs and reads the middle gain at the offset
   that holds the outputs together. At tt the figures did not move (70.573, 70.324 and 70.324 dB), and with a
   coarser sweep the run takes 22 CPU s against 30 s (signoff sim of ota1_swing, nominal, extracted integ1).
   ota2_swing holds its outputs with a servo of loop gain 10, so a sample's offset leaves the held levels off by
   a tenth of it (0.8 mV at tt, sample 3), and the model's first check, that the two held levels were equal and
   opposite within 1 mV, stopped six of fifteen runs. The model now fits each gain curve through the output
   levels that its bench held.

A planted dac fault that the encoder hides
   One unit with its switch to vrefn removed weighs 0.74 of the others on the extraction (dac1_units on a copy
   with xgn3 deleted: 373.8 fF against 505.3 fF, signoff sim at tt, commit f585ec9). With the plan's figures and
   that unit at three quarters the model lost about 2 dB of SNDR and kept SFDR near 90 dB (weldsm.model with
   three noise seeds, -3 dBFS), because the encoder shapes a unit's error like any mismatch. That fault would pass
   every row. The planted fault crosses the gates of one unit's p-plate switches instead, so the unit adds no
   differential charge. dac1_units_post refused a unit of zero weight as a crossed record, which would have made
   the fault a crash rather than a figure, so it now refuses only a whole DAC that moves the wrong way. With the
   fault the model read 65.4 to 67.0 dB SNDR and 69.8 to 71.6 dB SFDR at every corner in the nine runs that
   ended (signoff run --only faults on commit b0cad16), and the other six stopped on the gain-curve check above.

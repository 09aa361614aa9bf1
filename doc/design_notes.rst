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
   the drawn integ1 must keep that net name.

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
   1 pF was kept, and the model takes the measured thresholds.

First decision without a sample
   Benches that started in phi1 decided on top plates at their operating-point values, and one
   stopped with a time step too small. The block benches start in phi2.

Tracking switches in power-down
   OTA2 holds v2 up while VDDSW is 0 V in power-down, which would forward-bias the drain junction
   of a tracking PMOS whose well is on VDDSW. Those wells are on VDD.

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

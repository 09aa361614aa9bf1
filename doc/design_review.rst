Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases through
it by hand (headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time of
the longest run) and reported only faults that they could show. The figures in the failing cases are hand
estimates from the PDK's process specification and model files, not simulations. The plan was fixed for each
finding before any block was drawn. Findings 10 and 11 came from a second reading of the plan, also by hand.

Findings 12 to 16 came from a review of the first transistor modulator. Its netlists were read, two loop benches
were run again with the phases swapped, and the whole circuit was run with DC inputs and the logic alone on the
recorded events. Those runs were made outside the project, and their figures are schematic simulations at the
corner named.

Findings 17 to 24 came from a review of the drawn first integrator. Its netlists, layout script and extraction
were read, dac1_units was run again with mismatch off, and copies of the whole-circuit deck were run with other
inputs and time-step settings. Those runs were made outside the project on the extracted integ1.

Findings 25 to 27 came from a review of the runs that start from a converged operating point. The changes since
the drawn integrator were read, dac1_units was run on a copy with one switch removed, and the loop's tolerance
to threshold errors was computed with a behavioural loop of the plan, outside the project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-down at ff, 1.32 V, 85 C. Off devices leak 5 to 10 nA/um at 85 C, so phase drivers, DAC drivers,
       SR latches and StrongARM tails leave 0.3 to 0.5 uA, the logic adds 0.2 to 0.45 uA that no transistor run
       sees, and a synchroniser clocked from CLK adds 70 to 200 nA, all against 200 nA.
     - serious
     - The first gate on CLK is a NAND with the raw PD pin, so nothing toggles in power-down. A stacked header
       cuts VDDSW under the clock and DAC drivers, the quantizer and the logic. Always-on clamps hold every switch
       gate. Leakage-critical devices are of minimum length.
     - powerdown bench, row powerdown_current (fast corner, transient, headers and clamps in the netlist). The
       planted fault that leaves the fast-start path on is aimed at the project row faststart_off.
   * - 2
     - With comparator top plates precharged to VCMO, the StrongARM input sits near 0.35 V after the bottom plates
       swing to the taps, a quarter volt under an NMOS threshold at slow and cold, and the level shift inverts the
       signal, which would make the loop positive. A comparator benched alone at VCMO still passes.
     - serious
     - Top plates are precharged to VDDSW through PMOS switches and the StrongARM has an NMOS input pair. The
       polarity is stated once: t[k] is 1 when v2 is above threshold k. The comparator is benched with its
       front end.
     - Quantizer threshold bench at each corner; modulator bench, rows function_tt and function.
   * - 3
     - Wake-up at slow with PD released just after a CLK rise takes 3.8 to 9 us: a two-flop synchroniser costs up
       to 0.78 us, CMFB sense capacitors start hundreds of mV off and need 10 to 18 clocks, and four OTA outputs
       tied to a 30 kOhm VCMO divider drag it.
     - serious
     - The bias is released by the raw pin. One latch-type clock gate synchronises the release. Sense capacitors
       are held between VCMO and the nominal CMFB voltage during PD and reset. A 4 kOhm VCMO divider is on only
       from release to the fall of rst_int.
     - wakeup bench with the release 3 ns after a CLK rise, rows wakeup and wakeup_stretch at every corner.
   * - 4
     - The logic clock is gated in power-down, so a synchronous reset never acts, and rst_int can come up 0 at
       first power-up. Verilator starts registers at zero and an Icarus test that clocks during reset passes, so
       neither shows it.
     - serious
     - Every register is reset asynchronously by PD and rst_int resets to 1. rst_int stays high for three lclk
       periods after release. The d_cosim build starts from a seeded random register state.
     - encoder_reset bench in Icarus (rows encoder_reset and reset_sequence); modulator and wakeup runs start
       from random register values.
   * - 5
     - The wake-up rows pass a broken bias: a fast-start path that never turns off settles tens of percent high,
       and every wake-up figure is relative to the circuit's own settled state. An output common mode that
       settles 100 mV from VCMO passes too.
     - serious
     - The wakeup bench also prints the fast-start device's settled current and each OTA's settled output
       common mode against VCMO.
     - Project rows faststart_off and cm_level at every corner, and the planted fault on the fast-start path.
   * - 6
     - OTA1 noise enters Cint1 through Cs1 and DAC1 but the signal through Cs1 alone, so it refers to the input
       times 2 (4 in power), and the folded sampled thermal noise was missing from the budget, which gave
       76.9 dB rather than 80 dB.
     - serious
     - OTA1 in-band input noise at most 7 uV rms, folded thermal noise budgeted at 1.2e-10 V^2, and the model
       applies ((Cs1 + DAC1)/Cs1)^2 and adds the folded term, for 79.5 dB in all.
     - Rows sndr and sndr_stretch (model bench, every corner, 5 samples). The model refers OTA1's noise by the
       capacitance that phi2 switches onto the summing node over Cs1, which dac1_units measures, and its tests
       hold the referral and the folded term with known cases.
   * - 7
     - The logic was clocked by an inverted phi2 that no port carried, so a testbench would clock it from CLK,
       which rises before phi2 falls, and sign swaps could reach the DAC plates with their switches still closed.
     - minor
     - clockgen exports lclk (phi2d inverted) through the modulator and the logic changes state on lclk.
     - modulator bench, rows function_tt and function.
   * - 8
     - The -6 dBFS 12.8 kHz sine moves 1.6% of full scale in one clock, and the synchroniser, reset and the
       two-clock signal delay shift the transistor record, so an unaligned comparison cannot meet 0.5%.
     - minor
     - The ideal reference starts at the fall of rst_int measured in the transistor run, delayed by the two
       clocks of the signal transfer function. The model will start there too.
     - modulator bench (tracking error against the ideal input). Row agreement is not yet built and comes
       with the model.
   * - 9
     - The CPU time of the 200-clock transistor run was estimated at 10 to 40 minutes a corner, not shown to
       break the 30-minute CI aim.
     - minor
     - The run is measured and recorded at the typical corner, and few nodes are saved.
     - CPU time recorded beside the modulator bench in signoff/weldsm.toml and in the README.
   * - 10
     - The logic sits on VDDSW, which is 0 V in power-down and returns only after PD falls, so its asynchronous
       reset by PD ends before its supply is up. rst_int can then come up 0 and release the integrators before
       the bias runs, and the reset length varies. The Verilator and Icarus logic keeps its state without a supply,
       so no bench shows it.
     - serious
     - The logic is reset by an always-on signal from clockgen, released once VDDSW is up and before the first
       lclk rise, and the modulator brings that reset and VDDSW out.
     - Rows reset_supply_margin and reset_clock_margin (wakeup bench: 9.9, 15.4 and 7.3 ns, and 753 to 764 ns, at
       tt, slow and fast in signoff sim, schematic). The reset bench releases lrst after a supply return that
       scrambles the registers (row reset_sequence).
   * - 11
     - SNDR and SFDR had no stated tone. The 12.8 kHz agreement sine puts every harmonic above 20 kHz, so a
       -60 dBc third harmonic leaves both rows passing while a 3 kHz input would give about 60 dB.
     - serious
     - The model's SNDR and SFDR use bin 101 of 65536 samples (3.945 kHz), so harmonics two to five fall in band.
     - Rows sndr, sfdr and sndr_stretch (model bench, every corner, 5 samples), with harmonics two to five in
       both figures.
   * - 12
     - At slow the folding nodes of OTA1 sit at 0.369 V and its NMOS output cascodes at a VDS of 0.168 V against a
       VDSAT of 0.111 V, so an output leaves saturation 57 mV under its quiescent 0.538 V. v1 swings 0.105 V a side
       at -3 dBFS and 0.14 V at full scale, so the gain collapses on each negative peak, which the -6 dBFS function
       row cannot see.
     - serious
     - Centre the output window (folding-node bias, cascode sizes, VCMO).
     - Row ota1_swing_gain (60 dB at every corner), with OTA2's figure printed by ota2_swing. Before the fix the
       gain over the swing was 52.0 dB at fast for OTA1 and 48.1 dB for OTA2 (signoff sim, schematic).
   * - 13
     - In phi1 the feedback factor rises and the load falls. With phi1 held, OTA2 has 31 deg of phase margin at
       fast and 25 to 26 deg of common-mode margin at every corner, and OTA1 46 deg at fast. The phi2 bench of OTA1
       carries the 400 fF sampling load of integ2, which is on v1 only in phi1.
     - serious
     - Compensate both OTAs for phi1 and bench each phase with its own loads.
     - Rows ota1_hold_pm, ota1_hold_cm_pm, ota2_hold_pm and ota2_hold_cm_pm (45 deg at every corner). ota1_loop no
       longer carries integ2's load. Row int2_settling holds integ2 within the half period.
   * - 14
     - The whole-circuit run takes about 25 CPU s a clock (1,250 time points a clock at 27 ms). 43% of the points
       are under 10 ps, because the marker sources' 1 ps edges make breakpoint pairs. The modulator bench takes
       over an hour a corner and CI about 75 minutes, before the layout and the model.
     - serious
     - Mend the time-step collapse at the comparator edges at its cause, then measure the other levers. The run
       must hold with a DC input of 0.9 FS of each sign.
     - Rows full_scale_pos and full_scale_neg (DC input of 0.9 FS of each sign, 64 clocks, slow and fast), and
       make benchmark. The cause of the collapse is found, but the run time is still listed in signoff/pending.
   * - 15
     - bias_start is signed (a dead core scores -100%) and the cut of the power-down pulse is printed but not held.
       int1_settling counts from the rise of phi2, about 8 ns after the half period starts, with a band relative to
       the measured step. The wake-up time is the last sample outside the band, half a period early. The junction
       area check keys devices by truncated names and reads 11 of 996.
     - minor
     - Take the magnitude and hold the cut, count from the CLK fall and hold the step within 1% of 125 mV, take the
       first sample in band after the last exit, and check every column.
     - The modulator bench checks the junction areas of every MOS column that ngspice shows (996 devices in the
       .ci/run of commit 4db7b82). Rows bias_start (magnitude), bias_cut and int1_step_size, int1_settling counted
       from the CLK fall, and the wake-up time taken at the first sample in band after the last exit.
   * - 16
     - At slow with a DC input of +0.4 V (0.8 FS) the code sat at 6 for all 56 clocks of a 24 us run while the
       quantizer gave t = 11111111, so the encoder in the loop lost two units. The RTL in Icarus conserved the code
       on the same events, and the logic in d_cosim conserved it only with a 10 ps delay. d_cosim drops output
       changes when its inputs change again within its delay, and the eight comparator outputs arrive a fraction
       of a nanosecond apart.
     - serious
     - Give the logic in d_cosim a delay that the input spread cannot fall within, model the encoder latency where
       no event is lost, and check code conservation in every whole-circuit run.
     - Rows code_conservation (the sine run at every corner), code_conservation_dc_pos and _neg (the 0.9 FS runs),
       and encoder_events (the logic alone with seeded edges under 1 ps apart). The deck lost 85 of 398 clocks with
       the former model and loses none now (signoff sim, every corner).
   * - 17
     - Every whole-circuit run starts from a failed operating point. gmin and source stepping fail with singular
       matrices at nodes that float in power-down (the Cs1 bottom plates, a ladder tap, the node between the topp
       and sump switch fingers of the extraction), and ngspice falls back to a transient operating point, which
       can leave latches undecided. The time-step stops seen so far all fall in the first clocks after release.
     - serious
     - Clamp every capacitor plate to a DC level in power-down, fail the bench on a failed operating point, and
       then mend the collapse at its cause.
     - The modulator and wakeup benches fail when the log shows source stepping failed or a transient operating
       point. Rows full_scale_pos and _neg (0.9 FS, within 1% FS) and over_range_pos and _neg (1.1 FS, at least
       0.99 FS of the input's sign), slow and fast, 48 clocks after release, with code_conservation_dc_* rows, in
       signoff/fullscale/fullscale.toml (make fullscale), which stays outside CI for its cost. The sine at fast
       still stops, and signoff/pending lists it.
   * - 18
     - The whole-circuit run costs about 1,300 time points a clock, 90% of it in device evaluation, and CI took
       5,848 s of the 7,200 s allowed before the model. A cheaper marker form with xtrtol = 7 (about 480 points a
       clock) failed the -0.9 FS run at fast and stopped the +1.1 FS run at slow, and at fast the landed deck's
       record held equal printed times, which its reader refused.
     - serious
     - Adopt the cheapest time stepping that holds every DC case and the sine at every corner, print times to
       1e-20 s, and keep the last of equal times in the reader.
     - make benchmark; the CI time of a clean clone; the trials in the design notes (Time stepping from a
       converged operating point). The reader's tests cover repeated and backward times. The run cost is still
       listed in signoff/pending (run_time).
   * - 19
     - The swappers run as XSPICE d_lut tables with the RTL's equations copied into the bench netlist, checked at
       235 points, so the combinational half of the encoder in the loop is not the SystemVerilog.
     - serious
     - The RTL registers t[7:0] on a strobe from clockgen after the slowest comparator has decided, so every
       d_cosim output changes on one edge, and the copy goes.
     - Rows code_conservation and code_conservation_dc_* (whole circuit) and encoder_events (the logic alone)
       at every corner, with the RTL whole in d_cosim.
   * - 20
     - dac1_units reads each p unit single-ended on sump while the other units' n plates stay on the reference,
       so every unit reads about 5 fF high and the spread holds the wiring of the others (1.26% with mismatch off,
       against the kit's 0.0775% for a 12.91 um unit).
     - serious
     - Take each unit as its differential weight against the all-zero code, and print the extraction's spread
       and the spread with the kit's matching apart.
     - Stretch rows dac1_unit_sigma_extracted and dac1_unit_sigma, with the post script's tests on known weights.
   * - 21
     - integ1 is drawn by a placer and channel router from the netlists (0.208 mm2). DAC1 bottom-plate leads couple
       unequally to the top plates that are reset every phi1, so the differential unit weights spread 0.40% with
       mismatch off. The centroid holds in one axis, Cint1 stands beside the array and the summing nodes carry 84
       and 52 fF to ground.
     - serious
     - Draw integ1 by hand: two-axis common centroid, equal bottom-plate leads shielded from the top plates, Cint1
       around the array, mirror-symmetric summing nodes.
     - Not yet built: listed in signoff/pending (integ1_hand_layout) until the hand-drawn integ1 and its rows on
       the unit weights and summing nodes come.
   * - 22
     - OTA1's gain over the swing is 53.2 dB at ff, 1.08 V, 85 C and 58.3 dB at ss, 1.08 V, 85 C against 60 dB,
       and neither crossing is among CI's corners.
     - serious
     - Mend the output window at low supply and run the swing rows at vdd 1.08 and 1.32 V and -40 and 85 C at
       every corner.
     - Not yet mended: listed in signoff/pending (crossings).
   * - 23
     - comparator_offset puts every comparator on the zero-threshold taps with a one-way ramp, so the end taps'
       kickback and any hysteresis are not seen.
     - minor
     - Each comparator on its own taps, ramped both ways, with the offset as the mid-point and the hysteresis
       printed.
     - Row comparator_offset_rms on the quantizer itself (finding 26), which replaces the rows
       comparator_offset0 to comparator_offset7 and their bench.
   * - 24
     - OTA1's input noise is 8.5 uV rms, and the input pair's gate capacitance makes its gain to the modulator
       input 3.6, about 31 uV against the 14 uV of the noise budget: enough for 72 dB, not for the 78 dB stretch
       row.
     - minor
     - Recorded. The model carries it. The pair's gate stays on the summing node in both phases and carries no
       charge across the clock, so the gain is (Cs1 + DAC1 + top-plate wiring)/Cs1, 2.04 on the extraction: a
       1 mV source in series with OTA1's input moved the integrator's input-referred offset by 2.003 mV
       (int1_offset on a copy, schematic). The pair's capacitance narrows the loop and enters the folded term.
     - Rows sndr and sndr_stretch (model bench). Listed in signoff/pending (ota1_noise, sndr_stretch_fast),
       with three sizings run through the model (design notes, OTA1 noise and the stretch row).
   * - 25
     - A ladder tap wired to the wrong comparator input passes every row. Comparator 3 on tap9 and tap8 in place
       of tap8 and tap9 moves its threshold from -31.25 to +31.25 mV, comparator_offset keeps its own copy of the
       tap wiring and judges spread alone, quantizer_thresholds has no row, and code conservation counts the same
       bubble in t and d. The -6 dBFS tracking error moves only from 0.027 to 0.039% FS.
     - serious
     - quantizer_thresholds ramps v2 up and down on the quantizer subcircuit itself, each threshold taken as the
       mid-point of its two trips, and the model takes its thresholds from that bench at its own corner and
       sample.
     - Row quantizer_threshold_error (at most a quarter of the 62.5 mV step, every corner), the post script's
       tests with a trip one step off and a swapped sign, and the model bench.
   * - 26
     - Each comparator's offset row took the spread of five samples, whose 90% interval is 0.42 to 1.54 times the
       true sigma. Eight identical comparators of 6.5 mV read 9.6 mV or more for the worst in 43% of draws, so the
       misses of comparators 7 and 4 and the ranking of eight resizings were sampling noise. The loop loses under
       1 dB at 16 mV of threshold spread.
     - serious
     - One row on the rms of the eight thresholds' distances from nominal, systematic part included, averaged
       over five samples (40 draws a corner). Each comparator's own spread from at least 25 draws, once, outside
       CI. The systematic part, a threshold gain 3 to 5% low from the tap and latch kicks, was cancelled by
       spreading the inner ladder taps 4.2% wider.
     - Row comparator_offset_rms (8 mV, every corner), replacing the eight per-comparator rows; make
       comparator-spread, recorded in the design notes (Threshold gain and comparator offset).
   * - 27
     - dac1_units drives vrefp alone, so the vrefn half of each unit is never weighed. With unit 3's switch to
       vrefn removed the weights still summed to 504.12 fF and the spread read 9.2e-5%, while in the loop that
       unit steps 1.5 units for 2.
     - serious
     - vrefp and vrefn are driven in antiphase and each unit is weighed between d = 1 and the all-zero code,
       which is printed too, so the DAC charge of every code is known. The model takes these weights with the
       kit's matching. A unit at three quarters costs the model about 2 dB, because the encoder shapes it, so the
       planted fault crosses one unit's p-plate switch gates, which leaves the unit with no differential weight.
     - dac1_units with a test case of a unit whose n plate stays off vrefn (three quarters, named by index); on
       the extraction with xgn3 removed unit 3 read 373.8 fF against 505.3 fF. The planted fault
       (dac_unit_gates_crossed) is caught by sfdr through the model bench.

Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases through
it by hand (headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time of
the longest run) and reported only faults that they could show. The figures in the failing cases are hand
estimates from the PDK's process specification and model files, not simulations. The plan was fixed for each
finding before any block was drawn.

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
     - Not yet built: rows sndr and sndr_stretch come with the Python model, whose tests hold the referral with
       a known case.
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

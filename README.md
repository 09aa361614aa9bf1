# weldsm

weldsm is a duty-cycled housekeeping ADC macro for power-management chips on IHP SG13G2. It is a
second-order, 9-level, fully differential switched-capacitor delta-sigma modulator clocked at 2.56 MHz
(OSR 64 for a 20 kHz band), with a ±0.5 V differential full scale from a 1.08 to 1.32 V supply. Its
8-unit feedback DAC is linearised by a tree-structured mismatch-shaping encoder: three layers of swapper
switching blocks whose sign registers toggle on odd inputs, so DAC unit mismatch is shaped out of band to
first order. Power-down resets both integrators, gates the internal clocks and takes the bias to zero
current, so wake-up takes a fixed number of clocks.

```
            VREFP VREFN VCM                      CLK    PD
              |     |    |                        |      |
INP/INN --[ integ1: Cs1, Cint1, DAC1, OTA1 ]--v1--[ integ2: Cs2, Cint2, DAC2, OTA2 ]--v2--[ quantizer: ladder, 8 comparators ]
                       ^                                    ^                                     | t[7:0]
                       |  d[7:0]                            |  d[7:0]                            v
                       +-------------- DAC drivers <--------+------ logic: encoder tree, sign registers, wake-up sequencer --> code[3:0]
   bias (constant-gm, fast start, VCMO dividers) feeds both OTAs;  clockgen (PD gate, synchroniser, non-overlapping phases) feeds every switch;
   powergate switches VDDSW for clockgen drivers, DAC drivers, quantizer and logic
```

## Results

Every figure below is a schematic simulation: no block is drawn yet, so nothing is extracted, and the model
does not exist yet. The figures come from `signoff run signoff/weldsm.toml` in `.ci/run` on a clean clone of
commit 4db7b82 (2026-12-23, 8 cores), whose circuits, logic and benches are those of this tree. Rows marked extracted
in the specification are held on the schematic until the first integrator is drawn.

| Row | Limit | tt | slow | fast | Netlist |
|---|---|---|---|---|---|
| function_tt: tracking error after sinc3 by 16 (%FS) | at most 1.0 | 0.047 | | | schematic |
| function: tracking error after sinc3 by 16 (%FS) | at most 1.0 | 0.047 | 0.041 | 0.062 | schematic |
| active_current (uA) | at most 600 | 238 | | | schematic |
| powerdown_current, clock running (nA) | at most 200 | | | 110 | schematic |
| wakeup (us) | at most 3.0 | 0.385 | 0.385 | 0.190 | schematic |
| wakeup_stretch (us) | at most 1.5 (stretch) | 0.385 | 0.385 | 0.190 | schematic |
| bias_level (uA) | at least 0.5 | 10.1 | 5.54 | 15.9 | schematic |
| bias_start (%) | at most 5 | 0.0 | 0.0 | 0.0 | schematic |
| ota1_gain (dB) | at least 60 | 67.8 | 70.7 | 64.1 | schematic |
| ota1_pm (deg) | at least 55 | 78.4 | 83.7 | 73.0 | schematic |
| ota1_cm_pm (deg) | at least 45 | 78.0 | 82.6 | 72.6 | schematic |
| int1_settling (ns) | at most 195.3 | 74.6 | 119.0 | 44.6 | schematic |
| ota2_pm (deg) | at least 55 | 81.6 | 86.0 | 79.2 | schematic |
| ota2_cm_pm (deg) | at least 45 | 53.4 | 58.5 | 49.2 | schematic |
| faststart_off, project row (% of bias) | at most 1 | 6e-5 | 2e-8 | 0.004 | schematic |
| cm_level, project row (mV) | at most 20 | 4.0 | 2.7 | 10.8 | schematic |
| encoder_reset: unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| reset_sequence, project row: rst_int sequence errors | 0 | 0 | | | RTL in Icarus |
| sndr, sfdr, sndr_stretch, agreement | | not built | | | model |
| encoder_checks, encoder_shaping, flow_slack, flow_violations | | not built | | | RTL and flow |

The same run drew 135 uA at slow and 372 uA at fast while converting, which no row judges.

The whole-circuit run is slow. In that CI run the typical modulator bench took 4,172 CPU seconds on one
thread for 200 clocks (249,868 time points, about 1,250 a clock), slow and fast took 4,132 and 4,157 s, and
`.ci/run` took 73 minutes.

Rows that are not built stand in `signoff/pending` with their reasons, as do the findings of the design
review that are still open (doc/design_review.rst).

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the
specification's locked limits (`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.
The configuration is `signoff/weldsm.toml`, which includes the locked limits in
`signoff/weldsm.limits.toml`.

## Getting started

Two commands do all the set-up on a fresh machine with the tools listed below. The first runs the main job,
the whole modulator in transistors at the typical corner, and prints its figures:

```
make sim
```

The second builds everything and passes the tests:

```
make test
```

`.ci/run` builds everything, passes the tests and then runs `signoff run` on every configuration in
`signoff/`, which simulates the modulator at every corner along with the other benches.

The tools used are ngspice 45 with its Verilator bridge (`ngspice vlnggen`), Verilator 5, Icarus Verilog,
Python 3 with NumPy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

## Contents

| Path | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE: ota1, ota2, dac8, integ1, integ2, comparator, quantizer, bias, clockgen, powergate, and the modulator top level |
| logic/ | the encoder, output code and wake-up sequencer in SystemVerilog, and the d_cosim wrapper |
| benches/ | ngspice benches of the specification rows and of single blocks, and the Icarus reset bench |
| weldsm/ | sizing tables, decimation and the measurements of the whole-circuit benches |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review and design notes |
| tests/ | tests of the measurements and the planted faults |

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

The first integrator (integ1: OTA1, Cs1, Cint1, DAC1 and its drivers) is drawn, and every bench that contains
it simulates its extraction: Magic's netlist with each transistor's fingers joined and the coupling capacitors
under 1 fF moved to ground (`make layout`). So the rows of ota1, integ1 and the whole circuit below are figures
of the extracted integ1 with the other blocks on their schematics, and the rows of OTA2, integ2 and the
comparators are schematic. The model does not exist yet. The figures come from `signoff run` in `.ci/run` on a
clean clone of commit e6b13ca (2026-12-23, 8 cores), which failed after about 110 minutes: the fast sine run stopped in the bench's reader, because the ngspice record's time did not increase, so function and code_conservation have no value at fast. Every other row ran. Mismatch rows use 5 fixed-seed samples.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function_tt, function: tracking error after sinc3 by 16 (%FS) | at most 1.0 | 0.157 | 0.102 | no value |
| active_current (uA) | at most 600 | 250 | | |
| powerdown_current, clock running (nA) | at most 200 | | | 131 |
| wakeup, wakeup_stretch (us) | at most 3.0, 1.5 (stretch) | 0.39 | 1.75 | 2.34 |
| bias_level (uA) | at least 0.5 | 10.1 | 5.55 | 16.0 |
| bias_start (%) | at most 5 | 0 | 0 | 0 |
| ota1_gain (dB) | at least 60 | 70.6 | 75.5 | 65.3 |
| ota1_pm, ota1_cm_pm (deg) | at least 55, 45 | 80.7, 92.4 | 81.6, 92.3 | 75.8, 92.2 |
| int1_settling (ns) | at most 195.3 | 85.7 | 132.2 | 66.1 |
| ota2_pm, ota2_cm_pm (deg) | at least 55, 45 | 89.7, 81.2 | 92.4, 83.3 | 88.9, 80.3 |
| encoder_reset: unknown outputs after reset (RTL in Icarus) | 0 | 0 | | |
| faststart_off, project row (% of bias) | at most 1 | 6e-5 | 2e-8 | 0.004 |
| cm_level, project row (mV) | at most 20 | 14.3 | 15.4 | 13.5 |
| reset_sequence, project row (RTL in Icarus) | 0 | 0 | | |
| reset_supply_margin, reset_clock_margin, project rows (ns) | at least 0 | 9.7, 759 | 15.1, 752 | 7.1, 764 |
| ota1_hold_pm, ota1_hold_cm_pm, project rows (deg) | at least 45 | 67.4, 79.2 | 71.1, 82.5 | 64.8, 81.0 |
| ota2_hold_pm, ota2_hold_cm_pm, project rows (deg) | at least 45 | 78.9, 66.2 | 80.9, 67.0 | 76.8, 65.7 |
| ota1_swing_gain, project row (dB) | at least 60 | 70.3 | 75.2 | 63.6 |
| int2_settling, project row (ns) | at most 195.3 | 128.2 | 184.9 | 99.8 |
| code_conservation, encoder_events, project rows (clocks) | 0 | 0, 0 | 0, 0 | no value, 0 |
| int1_step_size, project row (%) | at most 1 | 0.084 | 0.44 | 0.38 |
| bias_cut, project row (%) | at most 1 | 0.005 | 0.008 | 0.008 |
| comparator_offset, project row (mV rms, 5 samples) | at most 8 | 5.14 | 5.11 | 5.85 |
| dac1_unit_sigma, cs1_mismatch (%, 5 samples) | no limit | 1.28, 0.028 | | |
| int1_offset_mean, int1_offset_sigma (mV, 5 samples) | no limit | 0.29, 0.48 | | |
| sndr, sfdr, sndr_stretch, agreement | | not built | | |
| encoder_checks, encoder_shaping, flow_slack, flow_violations | | not built | | |

signoff/integ1.toml passed with SIGNOFF PASS in the same run: no DRC error, an LVS match of 361 devices and 35
ports, and ota1_pm of 79.9 deg at tt on Magic's own netlist of integ1 (area 2.08e5 um^2).

The full-scale rows (+0.9 and -0.9 FS dc inputs at slow and fast) run outside CI with `make fullscale`. In the
.ci/run of commit c4f95f5, on the extracted integ1 before the small coupling capacitors were grounded, they
gave 0.021% FS (+0.9, slow), 0.046% (+0.9, fast) and 0.144% (-0.9, slow) with no conservation miss, and the
-0.9 FS run at fast stopped with a time step too small after 14.86 us. `make fullscale` on commit e6b13ca, with them grounded, met all eight rows: 0.046 and 0.039% FS at +0.9 FS and
0.132 and 0.327% at -0.9 FS (slow and fast), with no conservation miss.

The whole-circuit run is slow. In that CI run the sine runs took 6,300 CPU s at tt and 6,285 s at slow for 200 clocks at about 1,300 time points a clock, against 5,060 and 5,041 s on the schematic in the .ci/run of commit eaa1999. The tracking error rose from 0.053 to 0.157% FS at tt, and dac1_unit_sigma from 0.071 to 1.28%, which the design notes record as not yet traced. `make benchmark` has not been run on this tree. The time-step
study is in doc/design_notes.rst.

Rows that are not built stand in `signoff/pending` with their reasons, as do the items of the corner closure
that are still open.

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

The first integrator is drawn. `make layout` (part of `make`) writes build/layout/integ1.gds, has signoff
extract it with Magic, and joins each extracted transistor's fingers into one device for the simulations;
`make layout-png` redraws doc/integ1_layout.png. signoff/integ1.toml checks the drawing (KLayout DRC, LVS
with netgen, capacitance extraction, and ota1_pm on Magic's netlist), and signoff/weldsm.toml simulates the
joined netlist of integ1 in every bench that contains it.

![integ1 layout](doc/integ1_layout.png)

Three longer jobs stay outside CI. `make benchmark` runs the typical modulator bench on one thread and prints
its CPU seconds, time points a clock and tracking error. `make fullscale` runs the whole circuit with dc inputs
of +0.9 and -0.9 FS at slow and fast (signoff/fullscale/fullscale.toml) and fails unless all eight rows are met. `make crossings` runs each block's shortest bench at
the crossings of the supply, temperature and process ranges (signoff/crossings/crossings.toml adds the two
corners that cross the passives against the MOS devices) and writes doc/crossings.rst.

The tools used are ngspice 45 with its Verilator bridge (`ngspice vlnggen`), Verilator 5, Icarus Verilog,
Python 3 with NumPy, pytest, gdstk and the KLayout module, Magic and netgen (through `signoff extract`), and the
IHP SG13G2 PDK under `$PDK_ROOT`.

## Contents

| Path | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE: ota1, ota2, dac8, integ1, integ2, comparator, quantizer, bias, clockgen, powergate, and the modulator top level |
| logic/ | the encoder, output code and wake-up sequencer in SystemVerilog, and the d_cosim wrapper |
| benches/ | ngspice benches of the specification rows and of single blocks, and the Icarus reset bench |
| weldsm/ | sizing tables, decimation, the measurements of the whole-circuit benches, and the joining of the extraction's transistor fingers |
| layout/ | the first integrator drawn in gdstk from the kit's PCells (`make layout`) |
| signoff/ | the sign-off configurations of the macro and of the drawn first integrator, the locked limits, the list of open items, and the crossings configuration |
| doc/ | design review, design notes, the crossings record and a picture of the integ1 layout |
| tests/ | tests of the measurements and the planted faults |

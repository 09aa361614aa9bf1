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
clean clone of commit e20dd25 (2026-12-24, 8 cores), @@CIRUN@@ Mismatch rows use 5 fixed-seed samples.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function_tt, function: tracking error after sinc3 by 16 (%FS) | at most 1.0 | {function:tt} | {function:slow} | {function:fast} |
| active_current (uA) | at most 600 | {active_current:tt} | | |
| powerdown_current, clock running (nA) | at most 200 | | | {powerdown_current:fast} |
| wakeup, wakeup_stretch (us) | at most 3.0, 1.5 (stretch) | {wakeup:tt} | {wakeup:slow} | {wakeup:fast} |
| bias_level (uA) | at least 0.5 | {bias_level:tt} | {bias_level:slow} | {bias_level:fast} |
| bias_start (%) | at most 5 | {bias_start:tt} | {bias_start:slow} | {bias_start:fast} |
| ota1_gain (dB) | at least 60 | {ota1_gain:tt} | {ota1_gain:slow} | {ota1_gain:fast} |
| ota1_pm, ota1_cm_pm (deg) | at least 55, 45 | {ota1_pm:tt}, {ota1_cm_pm:tt} | {ota1_pm:slow}, {ota1_cm_pm:slow} | {ota1_pm:fast}, {ota1_cm_pm:fast} |
| int1_settling (ns) | at most 195.3 | {int1_settling:tt} | {int1_settling:slow} | {int1_settling:fast} |
| ota2_pm, ota2_cm_pm (deg) | at least 55, 45 | {ota2_pm:tt}, {ota2_cm_pm:tt} | {ota2_pm:slow}, {ota2_cm_pm:slow} | {ota2_pm:fast}, {ota2_cm_pm:fast} |
| encoder_reset: unknown outputs after reset (RTL in Icarus) | 0 | {encoder_reset:tt} | | |
| faststart_off, project row (% of bias) | at most 1 | {faststart_off:tt} | {faststart_off:slow} | {faststart_off:fast} |
| cm_level, project row (mV) | at most 20 | {cm_level:tt} | {cm_level:slow} | {cm_level:fast} |
| reset_sequence, project row (RTL in Icarus) | 0 | {reset_sequence:tt} | | |
| reset_supply_margin, reset_clock_margin, project rows (ns) | at least 0 | {reset_supply_margin:tt}, {reset_clock_margin:tt} | {reset_supply_margin:slow}, {reset_clock_margin:slow} | {reset_supply_margin:fast}, {reset_clock_margin:fast} |
| ota1_hold_pm, ota1_hold_cm_pm, project rows (deg) | at least 45 | {ota1_hold_pm:tt}, {ota1_hold_cm_pm:tt} | {ota1_hold_pm:slow}, {ota1_hold_cm_pm:slow} | {ota1_hold_pm:fast}, {ota1_hold_cm_pm:fast} |
| ota2_hold_pm, ota2_hold_cm_pm, project rows (deg) | at least 45 | {ota2_hold_pm:tt}, {ota2_hold_cm_pm:tt} | {ota2_hold_pm:slow}, {ota2_hold_cm_pm:slow} | {ota2_hold_pm:fast}, {ota2_hold_cm_pm:fast} |
| ota1_swing_gain, project row (dB) | at least 60 | {ota1_swing_gain:tt} | {ota1_swing_gain:slow} | {ota1_swing_gain:fast} |
| int2_settling, project row (ns) | at most 195.3 | {int2_settling:tt} | {int2_settling:slow} | {int2_settling:fast} |
| code_conservation, encoder_events, project rows (clocks) | 0 | {code_conservation:tt}, {encoder_events:tt} | {code_conservation:slow}, {encoder_events:slow} | {code_conservation:fast}, {encoder_events:fast} |
| full_scale_pos, full_scale_neg, project rows (%FS, 48 clocks) | at most 1 | | {full_scale_pos:slow}, {full_scale_neg:slow} | {full_scale_pos:fast}, {full_scale_neg:fast} |
| over_range_pos, over_range_neg, project rows (FS of the input's sign) | at least 0.99 | | {over_range_pos:slow}, {over_range_neg:slow} | {over_range_pos:fast}, {over_range_neg:fast} |
| code_conservation_dc_p09, _n09, _p11, _n11, project rows (clocks) | 0 | | {code_conservation_dc_p09:slow}, {code_conservation_dc_n09:slow}, {code_conservation_dc_p11:slow}, {code_conservation_dc_n11:slow} | {code_conservation_dc_p09:fast}, {code_conservation_dc_n09:fast}, {code_conservation_dc_p11:fast}, {code_conservation_dc_n11:fast} |
| int1_step_size, project row (%) | at most 1 | {int1_step_size:tt} | {int1_step_size:slow} | {int1_step_size:fast} |
| bias_cut, project row (%) | at most 1 | {bias_cut:tt} | {bias_cut:slow} | {bias_cut:fast} |
| comparator_offset0 to 7, project rows: spread of each comparator's offset (mV, 5 samples) | at most 8 | {cmp:tt} | {cmp:slow} | {cmp:fast} |
| dac1_unit_sigma_extracted, dac1_unit_sigma: spread of the differential unit weights (%, extraction alone and 5 samples) | no limit | {dac1_unit_sigma_extracted:tt}, {dac1_unit_sigma:tt} | | |
| cs1_mismatch (%, 5 samples) | no limit | {cs1_mismatch:tt} | | |
| int1_offset_mean, int1_offset_sigma (mV, 5 samples) | no limit | {int1_offset_mean:tt}, {int1_offset_sigma:tt} | | |
| sndr, sfdr, sndr_stretch, agreement | | not built | | |
| encoder_checks, encoder_shaping, flow_slack, flow_violations | | not built | | |

@@INTEG1@@

Every whole-circuit run starts from a converged operating point: each capacitor plate has a clamp in
power-down, and the modulator and wakeup benches fail on a failed operating point. The encoder runs whole in
d_cosim, with the comparator outputs registered on a strobe from clockgen. The DC runs at plus and minus 0.9 and
1.1 FS, 48 clocks after release at slow and fast, are benches of signoff/weldsm.toml. @@RUNCOST@@ The time-step
trials, failures included, are in doc/design_notes.rst (Time stepping from a converged operating point).

Rows that are not built stand in `signoff/pending` with their reasons, as do the rows that are missed and the
items of the corner closure that are still open.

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

Two longer jobs stay outside CI. `make benchmark` runs the typical modulator bench on one thread and prints
its CPU seconds, time points a clock and tracking error. `make crossings` runs each block's shortest bench at
the crossings of the supply, temperature and process ranges (signoff/crossings/crossings.toml adds the two
corners that cross the passives against the MOS devices) and writes doc/crossings.rst. The whole-circuit runs
with DC inputs of plus and minus 0.9 and 1.1 FS at slow and fast, which used to be `make fullscale`, are now
benches of signoff/weldsm.toml and run in CI.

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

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
comparators are schematic. The model does not exist yet. The figures come from `signoff run` in `.ci/run` on a clean
clone of commit 997e9d7 (2026-12-24, 8 cores, empty HOME), which passed in 3,843 s with signoff/integ1.toml at
SIGNOFF PASS and signoff/weldsm.toml at SIGNOFF OPEN, every failure listed in signoff/pending. The figures of
the tt and slow sine runs are those its modulator bench printed. An earlier clean-clone run of commit e20dd25,
whose benches differ only in the sine and DC decks, gave the same value for every other row.
Mismatch rows use 5 fixed-seed samples.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function_tt, function: tracking error after sinc3 by 16 (%FS) | at most 1.0 | 0.096 | 0.084 | stopped (pending) |
| active_current (uA) | at most 600 | 251 | | |
| powerdown_current, clock running (nA) | at most 200 | | | 131 |
| wakeup, wakeup_stretch (us) | at most 3.0, 1.5 (stretch) | 0.385 | 1.75 | 2.34 |
| bias_level (uA) | at least 0.5 | 10.1 | 5.55 | 16.0 |
| bias_start (%) | at most 5 | 0 | 0 | 0 |
| ota1_gain (dB) | at least 60 | 70.6 | 75.5 | 65.3 |
| ota1_pm, ota1_cm_pm (deg) | at least 55, 45 | 80.6, 92.3 | 82.0, 92.2 | 75.8, 92.2 |
| int1_settling (ns) | at most 195.3 | 86.0 | 132 | 66.2 |
| ota2_pm, ota2_cm_pm (deg) | at least 55, 45 | 89.7, 81.2 | 92.4, 83.3 | 88.9, 80.3 |
| encoder_reset: unknown outputs after reset (RTL in Icarus) | 0 | 0 | | |
| faststart_off, project row (% of bias) | at most 1 | 6.2e-05 | 2.1e-08 | 0.0039 |
| cm_level, project row (mV) | at most 20 | 14.4 | 15.3 | 12.8 |
| reset_sequence, project row (RTL in Icarus) | 0 | 0 | | |
| reset_supply_margin, reset_clock_margin, project rows (ns) | at least 0 | 9.65, 759 | 15.2, 752 | 7.08, 763 |
| ota1_hold_pm, ota1_hold_cm_pm, project rows (deg) | at least 45 | 67.4, 79.2 | 71.1, 82.5 | 64.8, 80.9 |
| ota2_hold_pm, ota2_hold_cm_pm, project rows (deg) | at least 45 | 78.9, 66.2 | 80.9, 67.0 | 76.8, 65.7 |
| ota1_swing_gain, project row (dB) | at least 60 | 70.3 | 75.2 | 63.6 |
| int2_settling, project row (ns) | at most 195.3 | 128 | 185 | 99.9 |
| code_conservation, encoder_events, project rows (clocks) | 0 | 0, 0 | 0, 0 | stopped, 0 |
| int1_step_size, project row (%) | at most 1 | 0.041 | 0.438 | 0.285 |
| bias_cut, project row (%) | at most 1 | 0.005 | 0.0076 | 0.0083 |
| comparator_offset0 to 7, project rows: spread of each comparator's offset (mV, 5 samples) | at most 8 | 3.64 to 9.63 | 3.71 to 9.6 | 3.01 to 10.9 |
| dac1_unit_sigma_extracted, dac1_unit_sigma: spread of the differential unit weights (%, extraction alone and 5 samples) | no limit | 0.337, 0.349 | | |
| cs1_mismatch (%, 5 samples) | no limit | 0.055 | | |
| int1_offset_mean, int1_offset_sigma (mV, 5 samples) | no limit | 0.255, 0.521 | | |
| sndr, sfdr, sndr_stretch, agreement | | not built | | |
| encoder_checks, encoder_shaping, flow_slack, flow_violations | | not built | | |

signoff/integ1.toml passed with SIGNOFF PASS in the same run: no DRC error, an LVS match, and ota1_pm on Magic's
own netlist of integ1 (area 2.08e5 um^2). integ1 now holds the power-down clamps of its plates, 20 devices more.

Every whole-circuit run starts from a converged operating point: each capacitor plate has a clamp in
power-down, and the modulator and wakeup benches fail on a failed operating point. The encoder runs whole in
d_cosim, with the comparator outputs registered on a strobe from clockgen. The sine at fast still stops with a
time step too small at 18.761 us, 11.4 ns after a CLK rise and before phic rises, so function and
code_conservation have no value there and stand in signoff/pending. Every stop ends on a Newton iteration that
fails at the smallest step with a singular matrix. Copies of the deck ran the sine at fast to its end with a
1 fF floor on every node (which then stopped the sine at tt) or with reltol 1e-4 (1.8 times the cost). Neither
is in the committed decks, and the cause is not known (doc/design_notes.rst, Stops at fast and a capacitance
floor). In the .ci/run of commit
016520f (clean clone, 8 cores, empty HOME; passed in 3,068 s) the sine ran to its end at tt and slow at 509 and
492 points a clock in 2,868 and 2,662 CPU s, tracking within 0.096 and 0.084% FS with no conservation miss,
against the goal of 30 CPU minutes for the typical run. `make benchmark` on commit d1cb88d, with up to eleven
other simulations sharing the 8 cores, gave 3,396 CPU s, 508.9 points a clock and 0.096% FS (schematic, with the
extracted integ1). A copy of the sine deck at fast with a 1 fF floor on every node ran to its end in 3,514 CPU s at
501 points a clock (plain ngspice run of the copy, schematic with the extracted integ1).

The DC runs at plus and minus 0.9 and 1.1 FS, 48 clocks after release at slow and fast, stay outside CI for
their cost (`make fullscale`, signoff/fullscale/fullscale.toml). `make fullscale` on commit d1cb88d (schematic, with the
extracted integ1) met all four inputs at slow (decimated means within 0.107 and 0.065% FS of +0.9 and -0.9 FS, +1.000 and -1.000 FS for +1.1 and
-1.1 FS, no conservation miss) and +0.9 FS at fast (0.205% FS). At fast -0.9, +1.1 and -1.1 FS stopped with a
time step too small, like the sine. The time-step trials, failures included, are in doc/design_notes.rst (Time
stepping from a converged operating point, and Stops at fast and a capacitance floor).

Comparators 7 and 4 miss the 8 mV offset row (schematic, .ci/run of commit 9e292c5: 9.63 mV at tt and 10.88 mV
at fast for comparator 7, as in the table above, and 8.05 mV at fast for comparator 4). Eight
resizings were tried on copies (signoff sim, schematic), and the one that met, 37.5 fF plates with a wider pair,
doubles the load on v2 so that int2_step missed int2_settling at slow (doc/design_notes.rst, Comparator offset on
its own taps).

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

Three longer jobs stay outside CI. `make benchmark` runs the typical modulator bench on one thread and prints
its CPU seconds, time points a clock and tracking error. `make crossings` runs each block's shortest bench at
the crossings of the supply, temperature and process ranges (signoff/crossings/crossings.toml adds the two
corners that cross the passives against the MOS devices) and writes doc/crossings.rst. `make fullscale` runs the whole
circuit with DC inputs of plus and minus 0.9 and 1.1 FS at slow and fast (signoff/fullscale/fullscale.toml) and
fails unless all sixteen rows are met.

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

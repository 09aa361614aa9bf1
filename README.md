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

| Pin | Level | Source impedance in the benches |
|---|---|---|
| VDD | 1.08 to 1.32 V | 0.5 Ohm |
| VREFP | 0.50 V | 5 Ohm |
| VREFN | 0.00 V | 5 Ohm |
| VCM | 0.25 V, also the input common mode | 5 Ohm |
| INP, INN | VCM ± 0.25 V at full scale | 1 kOhm each |
| CLK | 2.56 MHz, 0 to VDD | 50 Ohm |
| PD | high for power-down | 1 kOhm |

These reference and common-mode levels are the only ones supported. VCM sets the common mode of the OTAs'
PMOS input pairs, and the input, VCM and summing-node switches are single NMOS devices sized for 0.25 V, so
the references can't be shifted with their span kept. A VCM at mid-supply fails: a whole-circuit run at slow
made outside CI (extracted integ1) with VCM at 0.60 V, VREFP at 0.85 V, VREFN at 0.35 V and a +0.2 V dc input
held OTA1's output common mode near ground after the integrator reset, and the output codes no longer followed
the input.

## Results

The first integrator (integ1: OTA1, Cs1, Cint1, DAC1 and its drivers) is drawn, and every bench that contains
it simulates its extraction: Magic's netlist with each transistor's fingers joined and the coupling capacitors
under 1 fF moved to ground (`make layout`). So the rows of ota1, integ1 and the whole circuit below are figures
of the extracted integ1 with the other blocks on their schematics; the rows of OTA2, integ2 and the quantizer
are schematic; sndr, sfdr and sndr_stretch are the model's, on block benches that hold the extracted integ1.
The figures come from `signoff run` in `.ci/run` on a clean clone of commit 74bd448 (2026-12-26, 8 cores with
nothing else running, empty HOME), which passed in 6,836 s with 48,218 s of CPU time summed over every process, with
signoff/integ1.toml at SIGNOFF PASS and signoff/weldsm.toml at SIGNOFF OPEN, every failure listed in signoff/pending.
Its circuits and benches are those of commit 83ffe93 but for the length of the wakeup run, and every value in its
values.csv but cm_level equals that of the .ci/run of commit 6533814, whose circuits are the same. Mismatch rows use 5 fixed-seed samples; the model's rows give the lowest of
the 5 samples at each corner.
The wakeup bench samples each OTA output common mode and bias current at the end of every clock phase and
takes its settled value as the mean over the last 2 us of the run, which ends at 12 us. The wake-up time counts
to that value, not to VCMO, and the settled offset from VCMO is the cm_level row.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function_tt, function: tracking error after sinc3 by 16 (%FS) | at most 1.0 | stopped (pending) | 0.0897 | stopped (pending) |
| active_current (uA) | at most 600 | stopped (pending) |  |  |
| powerdown_current, clock running (nA) | at most 200 |  |  | 131 |
| wakeup, wakeup_stretch: from the PD fall until each OTA output common mode stays within 20 mV of its own settled value and each bias current within 5% of its own (us) | at most 3.0, 1.5 (stretch) | 0.385 | 1.75 | 2.34 |
| bias_level (uA) | at least 0.5 | 10.1 | 5.55 | 16 |
| bias_start (%) | at most 5 | 0 | 0 | 0 |
| ota1_gain (dB) | at least 60 | 70.6 | 75.5 | 65.3 |
| ota1_pm, ota1_cm_pm (deg) | at least 55, 45 | 80.6, 92.3 | 82, 92.2 | 75.8, 92.2 |
| int1_settling (ns) | at most 195.3 | 86 | 133 | 66.2 |
| ota2_pm, ota2_cm_pm (deg) | at least 55, 45 | 89.7, 81.2 | 92.4, 83.3 | 88.9, 80.3 |
| encoder_reset: unknown outputs after reset (RTL in Icarus) | 0 | 0 |  |  |
| sndr: SNDR in 20 kHz at -3 dBFS, bin 101 (model, 5 samples, lowest) | at least 72 | 78.6 | 79.4 | 77.5 |
| sfdr: SFDR at -3 dBFS, bin 101 (model, 5 samples, lowest) | at least 78 | 92.9 | 93 | 89.7 |
| sndr_stretch (model, 5 samples, lowest) | at least 78 (stretch) | 78.6 | 79.4 | 77.5 |
| SNDR and SFDR with DEM_EN low (model, 5 samples, lowest; no row) | none | 59.3, 59.5 | 59.9, 60.2 | 58.4, 58.7 |
| faststart_off, project row (% of bias) | at most 1 | 6.2e-05 | 2.05e-08 | 0.00388 |
| cm_level, project row: settled OTA output common modes against VCMO (mV) | at most 20 | 14.3 | 15.3 | 12.8 |
| reset_sequence, project row (RTL in Icarus) | 0 | 0 |  |  |
| reset_supply_margin, reset_clock_margin, project rows (ns) | at least 0 | 9.65, 759 | 15.2, 752 | 7.08, 763 |
| strobe_after_decision, strobe_before_feedback, project rows (ns) | at least 10, 20 | 15.7, 174 | 20.5, 168 | 12.7, 179 |
| ota1_hold_pm, ota1_hold_cm_pm, project rows (deg) | at least 45 | 67.4, 79.2 | 71.1, 82.5 | 64.8, 80.9 |
| ota2_hold_pm, ota2_hold_cm_pm, project rows (deg) | at least 45 | 78.9, 66.2 | 80.9, 67 | 76.8, 65.7 |
| ota1_swing_gain, project row (dB) | at least 60 | 70.3 | 75.2 | 63.6 |
| int2_settling, project row (ns) | at most 195.3 | 128 | 185 | 99.9 |
| code_conservation, encoder_events, project rows (clocks) | 0 | stopped, 0 | 0, 0 | stopped, 0 |
| int1_step_size, project row (%) | at most 1 | 0.0458 | 0.439 | 0.301 |
| bias_cut, project row (%) | at most 1 | 0.00504 | 0.00758 | 0.00831 |
| quantizer_threshold_error, project row (mV, schematic) | at most 15.6 | 2.5 | 2.5 | 2.5 |
| comparator_offset_rms, project row: rms of the eight thresholds about nominal (mV, schematic, mean of 5 samples) | at most 8 | 6.07 | 6.86 | 7.1 |
| dac1_unit_sigma_extracted, dac1_unit_sigma: spread of the differential unit weights (%, extraction alone and 5 samples) | no limit | 0.337, 0.349 |  |  |
| cs1_mismatch (%, 5 samples) | no limit | 0.055 |  |  |
| int1_offset_mean, int1_offset_sigma (mV, 5 samples) | no limit | 0.255, 0.521 |  |  |
| agreement | at most 0.5 | not built |  |  |
| encoder_checks, encoder_shaping, flow_slack, flow_violations |  | not built |  |  |

signoff/integ1.toml passed with SIGNOFF PASS in the same run: no DRC error, an LVS match, and ota1_pm on Magic's
own netlist of integ1 (area 2.08e5 um^2).

The model (weldsm/model.py, run by the command bench `model`, weldsm/model_bench.py) steps the loop of the plan
clock by clock with the RTL's encoder tree, bit-exact, and takes every circuit figure from seven block benches
that it runs at its own corner and sample as parallel ngspice processes of one thread each: the gain of OTA1
and OTA2 at three output levels, OTA1's integrating-phase loop and its .noise estimate, the first integrator's
slew and settling over one clock, the DAC1 unit weights and capacitances of the extracted integ1 with the kit's
cap_cmim matching, and the quantizer's thresholds with mismatch. Its terms are kT/C of Cs1, DAC1 and Cs2 at the
corner's temperature, OTA1's noise, finite gain and its change over the swing, incomplete settling, comparator
offsets and DAC1 unit weights, and each can be switched off in its tests. OTA noise is an estimate from .noise,
since ngspice has no periodic noise analysis: it is referred to the input by the capacitance that phi2
switches onto the summing node over Cs1, and the folded sampled thermal floor is added. SNDR is taken over 0 to
20 kHz (bins 2 to 512 of 65,536 clocks, Hann window) with a -3 dBFS sine at bin 101 (3.945 kHz), so that
harmonics two to five lie in band and count, and SFDR against the largest in-band spur. In the run above OTA1
added 22.1 to 22.4, 20.2 to 20.6 and 24.0 to 24.7 uV rms at the input and kT/C 16.0, 13.4 and 18.3
uV at tt, slow and fast, and a model run took 134 to 142, 147 to 209 and 121 to 130 CPU s, about half of it in
the quantizer's ramp. A planted fault, one DAC1 unit with the gates of its p-plate switches crossed
(tests/faults/dac_unit_gates_crossed.patch), is caught by sfdr through the model.

The stretch row sndr_stretch is missed at fast in two of five samples, because of OTA1's noise, most of it
flicker. Three
sizings of OTA1 were run through the model at fast, and a 288 um input pair with top sources and trims at four
times their area met it at every corner, but integ1 as redrawn by layout/integ1.py around that OTA1 took the
first integrator's full-scale step 1.12% from nominal at fast against the 1% of int1_step_size, so none is
adopted before the integrator is drawn by hand (.ci/run of commit a31d193, extracted; model runs on copies;
signoff/pending, sndr_stretch_fast; doc/design_notes.rst, OTA1 noise and the stretch row).

Every whole-circuit run starts from a converged operating point: each capacitor plate has a clamp in
power-down, and the modulator and wakeup benches fail on a failed operating point. The encoder runs whole in
d_cosim, with the comparator outputs registered on a strobe from clockgen. In the run above the 200-clock sine
stopped at 16.813 us at tt, ran to its end at slow (0.090% FS, 492 points a clock, 5,908 CPU s, no
conservation miss) and stopped at 12.121 us at fast. ngspice-45 restarts a failed time step from the
failed Newton iterate of the kit's PSP103 devices, and no option of it resets that point, so one diverging
attempt ends a run with a time step too small, and any change to the circuit moves where that happens. The sine
at tt had run to its end in the earlier CIs recorded here (0.096% FS in those of commits 016520f and d42f1f6, and
0.099% FS in that of commit a31d193, whose OTA1 and clock stacks differed); the quantizer's re-sized ladder (inner segments 4.2%
longer than the others), which brought comparator_offset_rms within its limit, moved the stop. So function_tt, function, active_current and
code_conservation stand in signoff/pending with reasons that start with 'tool:'. The own check, the same sine
at tt with reltol 1e-4 in place of 1e-3, outside CI, ran to its end: 0.084% FS, 251 uA active current,
no conservation miss, 921 points a clock and 4,896 CPU s (the modulator bench's measurement on a copy of the deck
with the netlist of the .ci/run of commit 3ab7a28, whose circuits are those of commit 83ffe93; extracted integ1) (doc/design_notes.rst,
Stops of the sine after the ladder change; Stops at fast and a capacitance floor). `make benchmark` on commit
d1cb88d, with up to eleven other simulations sharing the 8 cores, gave 3,396 CPU s, 508.9 points a clock and
0.096% FS (schematic, with the extracted integ1), against the goal of 30 CPU minutes for the typical run.

The DC runs at plus and minus 0.9 and 1.1 FS, 48 clocks after release at slow and fast, stay outside CI for
their cost (`make fullscale`, signoff/fullscale/fullscale.toml). `make fullscale` on commit d1cb88d (schematic, with the
extracted integ1) met all four inputs at slow (decimated means within 0.107 and 0.065% FS of +0.9 and -0.9 FS, +1.000 and -1.000 FS for +1.1 and
-1.1 FS, no conservation miss) and +0.9 FS at fast (0.205% FS). At fast -0.9, +1.1 and -1.1 FS stopped with a
time step too small, like the sine. The time-step trials, failures included, are in doc/design_notes.rst (Time
stepping from a converged operating point, and Stops at fast and a capacitance floor).

comparator_offset_rms takes the rms of the eight thresholds about their nominal values over 5 samples, 40 draws
a corner. Each comparator's own spread over 25 draws (`make comparator-spread`, schematic, on commits c40f290 and
95cba7a, whose quantizer is the one above) was 5.39 to 7.74 mV
at every corner but one: comparator 7 at fast, 8.15 mV against the 8 mV budget, which stands in
signoff/pending (doc/design_notes.rst, Each comparator's own spread).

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
`signoff/`, which simulates the modulator at every corner along with the other benches. The configurations run
side by side with at least 18 jobs, so the three whole-circuit sines, the longest runs, start with the model's
15 samples and keep a core each at a raised priority. The last line gives the wall time and the CPU time summed
over every process.

The first integrator is drawn. `make layout` (part of `make`) writes build/layout/integ1.gds, has signoff
extract it with Magic, and joins each extracted transistor's fingers into one device for the simulations;
`make layout-png` redraws doc/integ1_layout.png. signoff/integ1.toml checks the drawing (KLayout DRC, LVS
with netgen, capacitance extraction, and ota1_pm on Magic's netlist), and signoff/weldsm.toml simulates the
joined netlist of integ1 in every bench that contains it.

![integ1 layout](doc/integ1_layout.png)

Four longer jobs stay outside CI. `make benchmark` runs the typical modulator bench on one thread and prints
its CPU seconds, time points a clock and tracking error. `make comparator-spread` runs quantizer_thresholds with
25 samples at each corner and prints each comparator's mean threshold and its own sigma. `make crossings` runs each block's shortest bench at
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
| weldsm/ | sizing tables, decimation, the model, its spectrum and its command bench, the measurements of the whole-circuit and block benches, the comparators' spread, and the joining of the extraction's transistor fingers |
| layout/ | the first integrator drawn in gdstk from the kit's PCells (`make layout`) |
| signoff/ | the sign-off configurations of the macro and of the drawn first integrator, the locked limits, the list of open items, and the crossings configuration |
| doc/ | design review, design notes, the crossings record and a picture of the integ1 layout |
| tests/ | tests of the model, the spectrum and the measurements, their test cases, and the planted faults |

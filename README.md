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

RESULTS_TABLE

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

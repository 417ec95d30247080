# rajah-hush

rajah-hush is an inductorless wideband low-noise amplifier for the multi-band receiver of a sensor-node chip,
a hard macro on IHP SG13G2 with sg13_lv devices at 1.2 V. It covers 0.3 to 2.5 GHz from a 50 ohm source into
a 300 fF mixer input. The matching stage's noise is cancelled by capacitive signal-suppression feed-forward,
and a 4-bit current DAC set by pins trims the cancelling stage so that the cancellation holds over process.
This is the first cut on transistors. The core is drawn and extracted, and one row is simulated on its
extracted netlist (doc/layout.rst).

```
                 +------------------------ Rf -------------------------+
                 |                                                     |
 rf_in --||--+-- x --||-- a --||-------------------------------------- y --||-- g3
        Cin  |      Cf2   |   Cf1                                      |   C3   |
             |            |                                            |        |
           [Mi]         [M2]--[M2c]                                  [Mp]     [M3]
                                |                                               |
                                +------------ rf_out ---------------------------+
                                                |
                                           [injector]
 trim3..trim0 --> [trim_dac] --> M2's replica (vb2) and the injector reference (vbinj) in [bias_generator] <-- iref
```

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF input, 50 ohm, DC-blocked inside by Cin |
| rf_out | output | to the mixer input (300 fF), DC level vdd - Vgs(M3) |
| trim3 to trim0 | input | trim code, 1.2 V CMOS, static, trim3 is the MSB |
| iref | input | 50 uA sunk by the macro; 0 powers the macro down |
| vdd, vss | supply | 1.2 V +/- 5 %, ground |

## Results

<!-- results begin -->

Schematic view, from `signoff run signoff/rajah_hush.toml` (written by `make results`); the worst value over the trim codes at each corner.

| Figure | Bound | tt | slow | fast | slow_cold | slow_lowr |
|---|---|---|---|---|---|---|
| S21, 0.3 to 2.5 GHz, dB (s21_band) | >= 10 | 9.552 | 8.878 | 10.21 | 9.665 | 8.853 |
| S11, 0.3 to 2.5 GHz, dB (s11_band) | <= -7 | -6.54 | -6.135 | -6.932 | -6.722 | -6.241 |
| IIP3, codes 0 and 15, dBm (iip3) | >= -10 | -1.379 | -3.489 | -0.292 | -5.353 | -3.012 |
| Rollett K, 10 MHz to 20 GHz (stability_k) | >= 1 | 4.528 | 4.623 | 4.468 | 4.46 | 4.962 |
| predicted code against least Mi share, codes (cancel_typical) | <= 1 | 0.5809 |  |  |  |  |
| least Mi share of output noise, % (cancel_corners) | <= 10 | 0.08478 | 0.2842 | 0.006918 | 0.2122 | 0.07939 |
| supply power at code 15, mW (power_max_code) | <= 10 | 9.024 |  |  |  |  |
| NF 0.3 to 2.5 GHz, worst code, dB (nf_band) | <= 4.0 | 5.008 | 5.834 | 4.038 | 4.195 | 5.94 |
| least saturation margin, mV (headroom) | >= 0 | 52.17 | 26.01 | 65.09 | 22.74 | -11.61 |
| gm2/gm3 at code 15 over code 0 (trim_span) | >= 1.5 | 1.469 | 1.358 | 1.499 | 1.445 | 1.405 |
| spread of I3 over the codes, % (i3_flat) | <= 20 | 4.633 | 15.81 | 0.4745 | 5.269 | 6.619 |

NF at 1 GHz at tt is 3.39 dB at its best code (15) (trim bench, same run). The trim procedure is not built yet, so nf_trimmed is not measured.

<!-- results end -->

Rows that are missed, and the parts not built yet (the Verilog-A model), are
listed with their reasons in signoff/pending, which CI prints.

## Use

Run the amplifier at the typical corner and print every bench's figures:

    make tt

It runs every bench even where a row is missed, and names the missed rows at the end. It fails only where a
bench could not run or left a row without a value.

Draw the blocks and the core into build/layout with Magic, and measure LU.b and the wide-metal spacing
on them (doc/layout.rst describes the layout):

    make layout

Write the core's schematic and extracted netlists into build/lvs, after the layout:

    make core

Run the whole check, as CI does (netlists, tests, the core's layout and extraction, then `signoff run` on
each configuration):

    make check

The check needs `signoff`, the project's sign-off command, which is installed on the design machines. Its
last line is the verdict, and only `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is on the pending list. It also needs xschem, Magic and ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, which must be set, and Python 3 with numpy, scikit-rf, pytest and the klayout module (`.ci/run`
installs the Python packages).

## Layout of the repository

| Folder | Contents |
|---|---|
| leaves | the five leaf cells as hand-written SPICE, one block a file, with a label above each device group |
| xschem | the leaf cells' schematics and symbols, typed out from leaves/ by `make schematics` |
| spice | the core rajah_hush above the leaves, with its estimated wire loads |
| benches | ngspice decks and the command benches (cancel, trim, oppoint) |
| hush | measurement code: IIP3, stability, noise breakdown, the cancellation predictor, the trim procedure, the benches' runner |
| signoff | the configurations (the models and the drawn core), the copy of the locked limits, and the pending list |
| tests | pytest tests, their cases, and the planted faults |
| scripts | the schematic writer, the writers of the README's and doc/design.rst's tables, and of the trim constants, and the layout's rule measurement and netlist helpers |
| crossings | the configuration of the specification's crossings, run by `make crossings` outside CI |
| layout | the Magic Tcl script that draws the core (`make layout`), and the configuration of Magic's match for `make core` |
| doc | design notes, the design review and the design point |

# rajah-hush

rajah-hush is an inductorless wideband low-noise amplifier for the multi-band receiver of a sensor-node chip,
a hard macro on IHP SG13G2 with sg13_lv devices at 1.2 V. It covers 0.3 to 2.5 GHz from a 50 ohm source into
a 300 fF mixer input. The matching stage's noise is cancelled by capacitive signal-suppression feed-forward,
and a 4-bit current DAC set by pins trims the cancelling stage so that the cancellation holds over process.
M3's current is held by a servo against a replica of M3, and the cascode bias follows M2's saturation voltage.
The circuit is sized on the schematic at the five corners, the core is drawn in Magic Tcl, and every bench
runs on its extraction. A Verilog-A model of gain, match and noise against the trim code is fitted from
block simulations of the extracted core, and doc/datasheet.rst is the datasheet.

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
                                           [injector] <-- I3 servo (OTA against M3's replica)
 trim3..trim0 --> [trim_dac] --> M2's replica (vb2) in [bias_generator] <-- iref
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

Extracted core, from `signoff run signoff/rajah_hush.toml` (written by `make results`); the worst value over the trim codes at each corner. The model row compares the Verilog-A model with the extracted core.

| Figure | Bound | tt | slow | fast | slow_cold | slow_lowr |
|---|---|---|---|---|---|---|
| S21, 0.3 to 2.5 GHz, dB (s21_band) | >= 10 | 10.67 | 10.09 | 11.27 | 11.18 | 9.954 |
| S11, 0.3 to 2.5 GHz, dB (s11_band) | <= -7 | -7.019 | -6.61 | -7.524 | -7.071 | -6.992 |
| NF at 1 GHz, picked code, dB (nf_trimmed) | <= 4.0 | 3.408 | 3.818 | 2.922 | 2.648 | 4.085 |
| NF at the picked code over the best code, dB (trim_excess) | <= 0.3 | 0.01052 | 0 | 0 | 0 | 0 |
| IIP3, codes 0 and 15, dBm (iip3) | >= -10 | -6.148 | -6.328 | -5.714 | -3.023 | -5.727 |
| Rollett K, 10 MHz to 20 GHz (stability_k) | >= 1 | 4.063 | 4.141 | 4.065 | 4.14 | 4.175 |
| predicted code against least Mi share, codes (cancel_typical) | <= 1 | 0.2058 |  |  |  |  |
| least Mi share of output noise, % (cancel_corners) | <= 10 | 0.05177 | 0.02819 | 0.1299 | 0.1045 | 0.07371 |
| supply power at code 15, mW (power_max_code) | <= 10 | 9.353 |  |  |  |  |
| S21 at 1 GHz, model against the transistors, dB (model_s21) | <= 0.5 | 0.2829 | 0.2946 | 0.2837 | 0.2988 | 0.2827 |
| NF 0.3 to 2.5 GHz, picked code, dB (nf_band) | <= 4.0 | 4.29 | 4.889 | 3.59 | 3.563 | 4.997 |
| least saturation margin, mV (headroom) | >= 0 | -14.28 | -142.6 | 36.69 | -10.87 | -142.6 |
| gm2/gm3 at code 15 over code 0 (trim_span) | >= 1.5 | 1.55 | 1.539 | 1.526 | 1.507 | 1.541 |
| spread of I3 over the codes, % (i3_flat) | <= 20 | 1.257 | 1.731 | 0.9015 | 0.8674 | 1.554 |
| unclamped predicted code inside 0 to 15, codes (cancel_in_range) | >= 0 | 1.107 | -2.285 | 2.719 | -7.087 | 3.146 |
| least gm2 step over the mean step (dac_step) | >= 0.5 | 0.8868 | 0.8837 | 0.8671 | 0.8326 | 0.8838 |
| supply current with iref at 0, uA (power_down) | <= 5 | 0.01328 | 0.02479 | 0.006493 | 0.0005546 | 0.02479 |
| I3 servo, swing past its level after a step, % (servo_stable) | <= 20 | 2.545 | 0.03352 | 10.74 | 0.06038 | 0.2068 |
| I3 servo, settling after power-down, us (servo_wake) | <= 10 | 1.199 | 1.581 | 0.9889 | 2.511 | 1.507 |

In the 20 mismatch samples at tt, NF at the picked code lies at most 0.0218 dB above the best code (trim_excess_mismatch, at most 0.3), and the supply power at code 15 reaches 10.22 mW (power_mismatch, at most 10).

The core's own configuration, `signoff run signoff/rajah_hush_core.toml` (DRC, LVS, LEF and one row on the drawn core):

| Figure | Bound | tt | slow | fast | slow_cold | slow_lowr |
|---|---|---|---|---|---|---|
| Rollett K, 10 MHz to 20 GHz (stability_extracted) | >= 1 | 4.063 | 4.141 | 4.065 | 4.14 | 4.175 |

NF at 1 GHz at tt is 3.40 dB at its best code (15). The trim procedure picks code 14, and Mi's share of the output noise is least at code 14.1 (trim bench, same run).

<!-- results end -->

The tables above are what `make results` writes from the reports of `.ci/run` on a clean clone of commit
0ab5882 with an empty HOME (both configurations SIGNOFF OPEN). Rows that are missed are listed with their
reasons in signoff/pending, which CI prints.

## Use

Set up a machine once. `make setup` installs the Python packages of requirements.txt (numpy, scikit-rf, pytest,
klayout and matplotlib, at the versions tested here) into the Python that runs make, where they are missing or
differ, and names every tool that no registry serves and that is missing: `signoff`, ngspice 45 or newer,
xschem, Magic, OpenVAF and the IHP SG13G2 kit under `$PDK_ROOT`. The targets below that need the packages
depend on it, so a fresh clone needs no step of its own:

    make setup

Run the amplifier at the typical corner and print every bench's figures:

    make tt

It runs the netlists, the core's layout and extraction, then the benches (servo, iip3, trim, model, cancel,
power, sparam, stability, headroom) side by side at tt, without the trim bench's 20 mismatch samples, and names
the missed rows at the end. It fails only where a bench could not run or left a row without a value.

On a fresh clone with an empty HOME and a new virtual environment on an 8-core machine, `make tt` took 3 min 24 s
of wall time and 9.6 CPU-minutes (user 570 s, system 9 s, from /usr/bin/time), the package installation and
the layout and extraction included.

Run the trim bench's 20 mismatch samples at tt, which the check runs as well:

    make mismatch

Draw the blocks and the core into build/layout with Magic, and measure LU.b and the wide-metal spacing
on them (doc/layout.rst describes the layout):

    make layout

Write the core's schematic and extracted netlists into build/lvs, after the layout, and match the bias
generator as drawn with M2's replica against its leaf's netlist:

    make core

Write the core's LEF abstract from its GDS with Magic into build/lef:

    make lef

Gather the integrator's views into build/views, with an index: the leaf schematics and their netlists, the
core's netlist and its extraction, the LEF abstract, and Touchstone files of the macro alone (the extracted
core with its ports on rf_in and rf_out, without the mixer load or DC blocks) at every corner from 10 MHz to
20 GHz, at the code that the trim procedure picks at tt:

    make views

Draw the datasheet's plots into doc/ from runs of the extracted core in build/plots (S21, S11 and NF against
frequency, NF against the trim code at 1 GHz, K and mu at the worst code). The runs need no more than the
check does, and the drawing needs matplotlib:

    make plots

Compile the Verilog-A model into build/model (its parameters at each corner come from the model bench):

    make model

Sweep NF of the model against code and frequency at every corner, and run the trim procedure on 1000 model
dies spread as the 20 mismatch samples show (outside CI, results in doc/notes.rst):

    make model-sweeps
    make trim-yield

Run the whole check, as CI does (the setup, netlists, tests, the core's layout and extraction, then
`signoff run` on each configuration, with every bench at the five corners, the mismatch samples and the
planted faults):

    make check

On a clean clone of commit 0ab5882 beside the project's shared folder, with an empty HOME, CI=true and a new
virtual environment on an 8-core machine, `.ci/run` (which runs `make check`) took 19 min 56 s of wall time and
132.4 CPU-minutes (user 7,943 s, system 36 s, from /usr/bin/time), so a 2-core machine needs about 66 minutes.
The model configuration's benches take 838 s of it and its planted faults 256 s.

The check needs `signoff`, the project's sign-off command, which is installed on the design machines. Its
last line is the verdict, and only `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is on the pending list. `.ci/run` runs `make check`, then prints signoff/pending and its CPU time.

## Layout of the repository

| Folder | Contents |
|---|---|
| leaves | the five leaf cells as hand-written SPICE, one block a file, with a label above each device group |
| xschem | the leaf cells' schematics and symbols, typed out from leaves/ by `make schematics` |
| spice | the core rajah_hush above the leaves, with its estimated wire loads |
| benches | ngspice decks (sparam, stability, iip3, power, touchstone) and the command benches (cancel, trim, headroom, oppoint, model, curves, servo) |
| hush | measurement code: IIP3, stability, noise breakdown, the cancellation predictor, the servo's settling, the trim procedure, the model's fit, the benches' runner, the readers of the runs behind the views and plots |
| model | the Verilog-A model of gain and noise against the trim code, which the model bench compiles with OpenVAF |
| signoff | the configurations (the models and the drawn core), the copy of the locked limits, and the pending list |
| tests | pytest tests, their cases, and the planted faults |
| scripts | the schematic writer, the sizing search, the writers of the README's and doc/design.rst's tables and of the trim constants, the layout's rule measurement and netlist helpers, the model's sweeps and trim yield, the views' collector and the plots |
| crossings | the configuration of the specification's crossings, run by `make crossings` outside CI |
| layout | the Magic Tcl scripts that draw the core (`make layout`) and write its LEF abstract (`make lef`), and the configuration of Magic's match for `make core` |
| doc | design notes, the design review and the design point |

# rajah-hush

rajah-hush is an inductorless wideband low-noise amplifier for the multi-band receiver of a sensor-node chip,
a hard macro on IHP SG13G2 with sg13_lv devices at 1.2 V. It covers 0.3 to 2.5 GHz from a 50 ohm source into
a 300 fF mixer input. The matching stage's noise is cancelled by capacitive signal-suppression feed-forward,
and a 4-bit current DAC set by pins trims the cancelling stage so that the cancellation holds over process.
This release is the first cut on transistors: schematics only, not yet drawn.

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
| S21, 0.3 to 2.5 GHz, dB (s21_band) | >= 10 | 7.57 | 6.78 | 8.22 | 7.44 | 6.92 |
| S11, 0.3 to 2.5 GHz, dB (s11_band) | <= -7 | -6.82 | -6.38 | -7.37 | -7.08 | -6.5 |
| IIP3, codes 0 and 15, dBm (iip3) | >= -10 | -0.682 | -4.27 | 1.37 | -6.32 | -2.13 |
| Rollett K, 10 MHz to 20 GHz (stability_k) | >= 1 | 4.98 | 4.72 | 5.03 | 4.66 | 5.18 |
| predicted code against least Mi share, codes (cancel_typical) | <= 1 | 0.422 |  |  |  |  |
| least Mi share of output noise, % (cancel_corners) | <= 10 | 0.0523 | 0.168 | 0.00666 | 0.128 | 0.044 |
| supply power at code 15, mW (power_max_code) | <= 10 | 9.22 |  |  |  |  |
| NF 0.3 to 2.5 GHz, worst code, dB (nf_band) | <= 4.0 | 5.53 | 6.38 | 4.54 | 4.69 | 6.44 |
| least saturation margin, mV (headroom) | >= 0 | 47.8 | -37.6 | 105 | -27.1 | 10.7 |
| gm2/gm3 at code 15 over code 0 (trim_span) | >= 1.5 | 1.41 | 1.33 | 1.44 | 1.4 | 1.35 |
| spread of I3 over the codes, % (i3_flat) | <= 20 | 14.8 | 25.5 | 10.2 | 14.8 | 21.3 |

NF at 1 GHz at tt is 4.03 dB at its best code (15) (trim bench, same run). The trim procedure is not built yet, so nf_trimmed is not measured.

<!-- results end -->

Rows that are missed, and the parts not built yet (the trim procedure, the Verilog-A model, the layout), are
listed with their reasons in signoff/pending, which CI prints.

## Use

Run the amplifier at the typical corner and print every bench's figures:

    make tt

Run the whole check, as CI does (netlists, tests, then `signoff run` on each configuration):

    make check

The check needs `signoff`, the project's sign-off command, which is installed on the design machines. Its
last line is the verdict, and only `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is on the pending list. It also needs xschem and ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
and Python 3 with numpy, scikit-rf and pytest (`.ci/run` installs the Python packages).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | the five leaf cells, one block a file |
| spice | the core rajah_hush above the leaves, with its estimated wire loads |
| benches | ngspice decks and the command benches (cancel, trim, oppoint) |
| hush | measurement code: IIP3, stability, noise breakdown, the cancellation predictor, the benches' runner |
| signoff | the configuration, the copy of the locked limits, and the pending list |
| tests | pytest tests, their cases, and the planted faults |
| doc | design notes, the design review and the design point |

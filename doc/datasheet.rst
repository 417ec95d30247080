rajah-hush datasheet
====================

rajah-hush is an inductorless low-noise amplifier for 0.3 to 2.5 GHz, a hard macro on IHP SG13G2 with
sg13_lv devices at 1.2 V. It takes a 50 ohm source and drives a mixer input of 300 fF. The matching stage is a
shunt-feedback common-source NMOS (Mi). A capacitive divider taps a node that carries Mi's noise and only a
fraction of the signal, and a cancelling stage (M2 common-source with a cascode, summed with the M3 source
follower at the output) cancels that noise while the two signal paths add. A 4-bit current DAC, set by pins,
trims M2's current so that the cancellation holds over process.

Every figure in this sheet comes from simulation. The view (extracted core, schematic or model) and the run
are named with each table and plot. The extracted core is Magic's capacitance-only extraction of the drawn
core with the two isolation boxes that Magic does not extract.

Block diagram
-------------

::

                 +------------------------ Rf -------------------------+
                 |                                                     |
   rf_in --||--+-- x --||-- a --||------------------------------------ y --||-- g3
          Cin  |      Cf2   |   Cf1                                    |   C3   |
               |            |                                          |        |
             [Mi]         [M2]--[M2c]                                [Mp]     [M3]
                                  |                                             |
                                  +------------ rf_out -------------------------+
                                                  |
                                             [injector] <-- I3 servo
   trim3..trim0 --> [trim DAC] --> M2's bias          iref --> [bias generator]

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_in
     - input
     - RF input, 50 ohm, DC-blocked inside by Cin
   * - rf_out
     - output
     - to the mixer input (300 fF); DC level vdd less M3's Vgs, so AC-couple if the mixer needs its own bias
   * - trim3 to trim0
     - input
     - trim code, 1.2 V CMOS, static, trim3 is the MSB
   * - iref
     - input
     - 50 uA sunk by the macro from a bench reference; 0 powers the macro down
   * - vdd, vss
     - supply
     - 1.2 V and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.14 to 1.26 V
   * - Junction temperature
     - -40 to 85 C
   * - iref
     - 50 uA, sunk
   * - Source
     - 50 ohm
   * - Load
     - 300 fF (mixer input)
   * - Trim code
     - 0 to 15, set once per die by the procedure below

The five corners of the runs are tt (1.2 V, 27 C), slow (ss, 1.14 V, 85 C, slow passives), fast (ff, 1.26 V,
-40 C, fast passives), slow_cold (ss, 1.14 V, -40 C, slow passives) and slow_lowr (ss, 1.14 V, 85 C, low
resistors, slow capacitors). NF is taken with the source at 290 K at every corner.

Electrical characteristics
--------------------------

The tables in this section and in Known limits are what ``make results`` writes from the reports of
``.ci/run`` on a clean clone of commit 0ab5882, the extracted core at the five corners.

.. electrical characteristics begin

Written by ``make results`` from ``signoff run signoff/rajah_hush.toml``. Each figure is the worst over the trim codes at a corner. Worst and best are taken over the five corners.

.. list-table:: Electrical characteristics
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Typical (tt)
     - Best
     - View
   * - S21, 0.3 to 2.5 GHz, dB
     - >= 10
     - 9.954 (slow_lowr)
     - 10.67
     - 11.27 (fast)
     - extracted
   * - S11, 0.3 to 2.5 GHz, dB
     - <= -7
     - -6.61 (slow)
     - -7.019
     - -7.524 (fast)
     - extracted
   * - NF at 1 GHz, picked code, dB
     - <= 4.0
     - 4.085 (slow_lowr)
     - 3.408
     - 2.648 (slow_cold)
     - extracted
   * - NF at the picked code over the best code, dB
     - <= 0.3
     - 0.01052 (tt)
     - 0.01052
     - 0 (slow)
     - extracted
   * - IIP3, codes 0 and 15, dBm
     - >= -10
     - -6.328 (slow)
     - -6.148
     - -3.023 (slow_cold)
     - extracted
   * - Rollett K, 10 MHz to 20 GHz
     - >= 1
     - 4.063 (tt)
     - 4.063
     - 4.175 (slow_lowr)
     - extracted
   * - predicted code against least Mi share, codes
     - <= 1
     - 
     - 0.2058 (tt)
     - 
     - extracted
   * - least Mi share of output noise, %
     - <= 10
     - 0.1299 (fast)
     - 0.05177
     - 0.02819 (slow)
     - extracted
   * - supply power at code 15, mW
     - <= 10
     - 
     - 9.353 (tt)
     - 
     - extracted
   * - S21 at 1 GHz, model against the transistors, dB
     - <= 0.5
     - 0.2988 (slow_cold)
     - 0.2829
     - 0.2827 (slow_lowr)
     - model against extracted
   * - NF 0.3 to 2.5 GHz, picked code, dB
     - <= 4.0
     - 4.997 (slow_lowr)
     - 4.29
     - 3.563 (slow_cold)
     - extracted
   * - least saturation margin, mV
     - >= 0
     - -142.6 (slow)
     - -14.28
     - 36.69 (fast)
     - extracted
   * - gm2/gm3 at code 15 over code 0
     - >= 1.5
     - 1.507 (slow_cold)
     - 1.55
     - 1.55 (tt)
     - extracted
   * - spread of I3 over the codes, %
     - <= 20
     - 1.731 (slow)
     - 1.257
     - 0.8674 (slow_cold)
     - extracted
   * - unclamped predicted code inside 0 to 15, codes
     - >= 0
     - -7.087 (slow_cold)
     - 1.107
     - 3.146 (slow_lowr)
     - extracted
   * - least gm2 step over the mean step
     - >= 0.5
     - 0.8326 (slow_cold)
     - 0.8868
     - 0.8868 (tt)
     - extracted
   * - supply current with iref at 0, uA
     - <= 5
     - 0.02479 (slow)
     - 0.01328
     - 0.0005546 (slow_cold)
     - extracted
   * - I3 servo, swing past its level after a step, %
     - <= 20
     - 10.74 (fast)
     - 2.545
     - 0.03352 (slow)
     - extracted
   * - I3 servo, settling after power-down, us
     - <= 10
     - 2.511 (slow_cold)
     - 1.199
     - 0.9889 (fast)
     - extracted
   * - NF at 1 GHz, picked code, dB (stretch)
     - <= 3.5
     - 4.085 (slow_lowr)
     - 3.408
     - 2.648 (slow_cold)
     - extracted
   * - IIP3, codes 0 and 15, dBm (stretch)
     - >= -6
     - -6.328 (slow)
     - -6.148
     - -3.023 (slow_cold)
     - extracted

Over the 20 mismatch samples at tt, NF at the picked code lies at most 0.0218 dB above the best code, and the supply power at code 15 reaches 10.22 mW.

.. electrical characteristics end

The rows of the specification are binding at every corner on the extracted core, except power at code 15
(typical corner) and cancel_typical (typical corner), whose conditions the specification sets. The rows below
the model row are the project's own. Where the worst value misses its limit, the row is on the pending list
(Known limits, below).

Noise figure at 1 GHz at the best code is given with the trim bench's table of NF against the code in
plot_nf_code.png. Power-down current is the supply current with iref at 0, taken from the operating point at
codes 0 and 15.

Trim
----

The DAC has 15 PMOS units of about 3.75 uA (1, 2, 4 and 8 per bit), which add to the reference of M2's 1/42
replica. I2 runs from 2.67 mA at code 0 to 5.04 mA at code 15 at tt, 0.158 mA a code, and gm2/gm3 rises by
the trim_span figure above from code 0 to code 15. A bit that is off feeds its units into the injector's
reference, so the injector follows each step and M3's current stays within 2 % over the codes at the five
corners and the four crossings of the ranges (i3_flat). The
pins are static CMOS inputs with their own inverters inside the macro, and the code is held for the life of
the die.

The trim procedure uses only what a tester has. For each die:

#. Apply vdd, iref of 50 uA, a 50 ohm source at rf_in and the mixer load at rf_out.
#. For each code from 0 to 15, set the pins, wait at least 10 us for the I3 servo (it settles within 3 us),
   and record the supply current and the small-signal gain at 1 GHz into the mixer load.
#. Pass the 16 records (code, gain in dB, supply current in mA) to ``hush.trim.pick``. It infers I2's steps
   from the supply current, fits the gain against gm2/gm3 with the cancelling path's term computed from the
   gain level, and returns the code whose gm2/gm3 lies nearest the cancellation condition.
#. Store that code in the chip's trim register that drives trim3 to trim0.

The procedure refuses a record that is missing a code, carries a non-finite value, or whose supply current
does not rise with the code. On the 20 mismatch samples its code gives NF within the trim_excess_mismatch
figure above of the best code, and on 1000 model dies spread as those samples show, every die lies within
0.3 dB of its best code (doc/notes.rst, Trim yield on model dies).

Power-down
----------

With iref at 0 every mirror turns off, the servo's second stage is held off and its mirror opened, and the
supply current falls to the power_down figure above. After iref returns, rf_out settles within the servo_wake figure.

Physical
--------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Size (LEF CLASS BLOCK)
     - 360.14 um by 215.6 um, 0.0776 mm2
   * - Pins
     - rf_in on Metal5, rf_out on TopMetal2, trim3 to trim0 on Metal3, iref on Metal2, vdd on Metal5, vss on
       Metal4
   * - Devices
     - sg13_lv NMOS and PMOS, cap_cmim, rppd; M3 and its replica in the kit's isolbox

.. image:: rajah_hush.png
   :width: 600

The layout (doc/layout.rst) is drawn by layout/rajah_hush.tcl and written to GDS by ``make layout``.

Plots
-----

The plots are drawn by ``make plots`` (scripts/plots.py) from runs of the extracted core. Each plot names its
run.

.. image:: plot_s21.png
.. image:: plot_s11.png
.. image:: plot_nf_frequency.png
.. image:: plot_nf_code.png
.. image:: plot_stability.png

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Built by
     - File
   * - xschem schematics and symbols of the five leaf cells
     - ``make schematics``
     - xschem/*.sch, xschem/*.sym
   * - SPICE netlists of the leaf cells
     - ``make netlists``
     - build/xschem/*.spice
   * - Core netlist and its extraction
     - ``make core``
     - build/lvs/rajah_hush.spice, build/lvs/rajah_hush_extracted.spice
   * - Compiled Verilog-A model and its parameters at each corner
     - ``make model``
     - build/model/rajah_hush.osdi, build/model/runs/spec/model/CORNER/hush.model
   * - Touchstone files of the macro alone (extracted core), five corners, at the code picked at tt
     - ``make touchstone``
     - build/touchstone/runs/spec/touchstone/CORNER_code_N/rajah_hush.s2p
   * - LEF abstract
     - ``make lef``
     - build/lef/rajah_hush.lef
   * - All of the above with an index
     - ``make views``
     - build/views/

The Touchstone files hold the macro alone, from 10 MHz to 20 GHz. The ports are 50 ohm on rf_in and
rf_out themselves, with no DC block and without the 300 fF mixer input, which the integrator adds with the
mixer's own model. The supply and trim pins are held by ideal DC sources and iref by an ideal current
source, so they carry no RF. Port 2's source is set to rf_out's own DC level, so the port draws no DC current
and the bias is that of the unloaded macro. The index written by ``make views`` says the same.

The model (model/rajah_hush.va, doc/design.rst, Model) is a two-port of gain, match and noise against the trim
code, with parameters fitted at each corner by the model bench. It carries no operating point, so it serves
neither linearity nor power.

Known limits
------------

.. misses begin

Written by ``make results`` from ``signoff run signoff/rajah_hush.toml`` and ``signoff run signoff/rajah_hush_core.toml``, the runs of the tables above. These rows miss their limits:

- S21, 0.3 to 2.5 GHz, dB, limit >= 10 (s21_band): 9.954 at slow_lowr; met at tt, slow, fast, slow_cold.
- S11, 0.3 to 2.5 GHz, dB, limit <= -7 (s11_band): -6.61 at slow, -6.992 at slow_lowr; met at tt, fast, slow_cold.
- NF at 1 GHz, picked code, dB, limit <= 4.0 (nf_trimmed): 4.085 at slow_lowr; met at tt, slow, fast, slow_cold.
- NF 0.3 to 2.5 GHz, picked code, dB, limit <= 4.0 (nf_band): 4.29 at tt, 4.889 at slow, 4.997 at slow_lowr; met at fast, slow_cold.
- least saturation margin, mV, limit >= 0 (headroom): -14.28 at tt, -142.6 at slow, -10.87 at slow_cold, -142.6 at slow_lowr; met at fast.
- unclamped predicted code inside 0 to 15, codes, limit >= 0 (cancel_in_range): -2.285 at slow, -7.087 at slow_cold; met at tt, fast, slow_lowr.
- supply power at code 15 in the 20 mismatch samples at tt, mW (power_mismatch, <= 10): 2 over the limit, 10.22, 10.02.

Stretch rows, which gate nothing, miss as follows:

- NF at 1 GHz, picked code, dB (stretch), limit <= 3.5 (nf_trimmed_stretch): 3.818 at slow, 4.085 at slow_lowr; met at tt, fast, slow_cold.
- IIP3, codes 0 and 15, dBm (stretch), limit >= -6 (iip3_stretch): -6.148 at tt, -6.328 at slow; met at fast, slow_cold, slow_lowr.

.. misses end

Each row in the list above stays on the project's pending list (signoff/pending) with its reason, and
doc/notes.rst records the attempts. doc/design.rst (Rows still missed) writes the equation that bounds each.
The causes are these:

- S21 misses 10 dB at slow_lowr by 0.05 dB, at code 0 and 2.5 GHz, at the crossing ss, 1.14 V, 85 C with
  fast passives (9.98 dB), and at code 0 on the typical die at 1.14 V and 85 C. rf_out carries about 660 fF
  with the mixer, and more current at code 0 would take trim_span below 1.5 at slow_cold.
- S11 misses -7 dB at slow (-6.61 dB) and slow_lowr (-6.99 dB), at code 15 and 2.5 GHz, and at the crossings
  ff, 1.14 V, 85 C (-6.85 dB) and ff, 1.26 V, 85 C (-6.94 dB). It also misses at 85 C on the typical die at
  both ends of the supply, and on the slow die at 1.26 V. The divider seen through Cf2 sets the input's
  susceptance, and on a slow or hot die the input's real part falls with Mi's gm.
- NF at 1 GHz at the picked code misses 4.0 dB at slow_lowr among the five corners (4.09 dB), and also on the
  typical die at 85 C at both ends of the supply. The gain falls on a hot die, and M2's and the injector's
  noise, about half the output noise, is divided by it. On the hot dies at the crossings it misses as well:
  4.21 dB at ff, 1.26 V, 85 C, 4.24 dB at ff, 1.14 V, 85 C and 4.16 dB at ss, 1.14 V, 85 C with fast
  passives. nf_band misses at 2.5 GHz on the poles that bound S21 and S11.
- The headroom row lists every current-carrying device of the bias chain. The cascode bias's source xpc is in
  triode at tt (-14 mV), slow_cold (-11 mV), slow and slow_lowr (-143 mV), where it carries less than its
  25 uA. The amplifier's own devices keep at least 11 mV at every corner.
- Two of the 20 mismatch samples at tt draw 10.02 and 10.22 mW at code 15 (mean 9.46 mW, sigma 0.37 mW). M2's
  ratio to its replica sets the spread.
- cancel_in_range misses at slow and slow_cold, where the null lies above code 15. NF still falls with the
  code there, so the procedure's code is the best code.
- Power-down current is met at the five corners, and at the crossings it is at most 0.56 uA (ff, 1.26 V,
  85 C) with the clamps on vb2 and vbp. The supply power at code 15 is 10.40 mW at ff, 1.26 V, -40 C and
  10.58 mW at ff, 1.26 V, 85 C. The crossings' figures here and above come from signoff sim of every bench
  at the four crossings, without the mismatch samples.
- signoff's LVS does not accept the isolbox instances, so the core's match is Magic's, run by ``make core``.

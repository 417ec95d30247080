Design review
=============

The plan was reviewed before design work by reading and hand calculation, and again by a second reading of
the plan and the specification. The tables below keep each finding in our own terms, with its failing case,
its severity, what we did, and the run or test that covers it. "Met" or "missed" refers to the schematic
signoff run of the first cut (``signoff run signoff/rajah_hush.toml``); rows that are missed stand on
signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - M2's own gate capacitance was left out of Ca. With Ca near 0.4 pF, Avc* rises to 9 or 10 and the null
       leaves the trim range.
     - serious
     - Ca counts M2's gate capacitance, twice its Cgd (the cascode node swings about -1 times va) and the wire
       load on a. M2 runs at gm/Id 13. The divider is 4.8 pF and 0.24 pF. Ca is 0.70 pF at tt.
     - cancel bench (Ca, Avc* and the unclamped predicted code at every code); rows cancel_typical,
       cancel_corners, cancel_in_range
   * - DR2
     - Cgd2 fed rf_out back into node a and cost 4 to 7 dB of S21.
     - serious
     - M2c cascodes M2. The power bench prints the headroom of the stack, which is 23 mV or more at every
       corner but slow_lowr, where M2 has -12 mV.
     - power bench (margin of M2c); row headroom; row s21_band (missed)
   * - DR3
     - The loss of C3 was applied with the wrong sign in the prediction.
     - serious
     - The target is k3 Avc*, with k3 = C3 / (C3 + Cg3) and all of Cgs3 counted to ground.
     - tests/test_cancellation.py (k3 tends to 1 as C3 grows, and a known k3); row cancel_typical
   * - DR4
     - The gain budget ignored the output conductances and most of rf_out's capacitance.
     - serious
     - The design point in doc/design.rst gives gm, gds and gm/Id of each device and the capacitance at x, y,
       a, g3 and rf_out from an operating point. rf_out carries 660 fF, not 480 fF, and S21 at 2.5 GHz is
       short.
     - oppoint bench; doc/design.rst; row s21_band (missed)
   * - DR5
     - Tester data alone could not give what the trim procedure needs.
     - serious
     - The DAC steps I2 with I3 held by the injector reference. The gain moves 1.1 dB from code 0 to 15 at tt.
       The procedure is not built yet.
     - trim bench (gain and supply current at every code); rows trim_excess and trim_excess_mismatch (pending)
   * - DR6
     - A DAC on gm3 put the least NF at the top codes, away from the null.
     - serious
     - The DAC feeds the cancelling-stage reference and so moves M2 and the injector together. NF changes by
       0.3 dB over the codes at tt, and is least at code 15 at every corner.
     - trim bench (NF at every code); row trim_excess (pending)
   * - DR7
     - The trim range and step were misread.
     - moderate
     - The step is 0.16 mA of I2, from 2.88 to 5.26 mA at tt. The span of gm2/gm3 is 1.47 at tt and 1.36 at
       slow, short of the 1.5 of +/- 20 %.
     - cancel bench (gm2/gm3 at every code); row trim_span (missed)
   * - DR8
     - S11 at 0.3 GHz was near the limit in the fast corner with a 15 pF Cin.
     - moderate
     - Cin is 36.8 pF with its bottom plates on rf_in. The row is missed at 2.5 GHz instead, where it reaches
       -6.1 dB at slow.
     - sparam bench; row s11_band (missed at 2.5 GHz)
   * - DR9
     - S21 into 300 fF and S21 into 50 ohm were easy to confuse.
     - moderate
     - S21 is 2 v(rf_out) / v(source) into 300 fF in the sparam and trim benches. The stability bench prints
       its 50 ohm gain as s21_50ohm_db.
     - sparam, trim and stability benches
   * - DR10
     - trim_excess alone cannot show a poor procedure, because NF is flat near the null.
     - moderate
     - Not built yet. The procedure's own tests will carry known answers at the end codes.
     - pending with the procedure
   * - DR11
     - M3's current is the difference of two larger currents.
     - moderate
     - The copy that pulls the injector reference is cascoded like M2's replica, and the injector is 0.5 um
       long. I3 moves 5 % over the codes at tt and 16 % at slow.
     - cancel bench (I3 at every code); row i3_flat (met)
   * - DR12
     - Two planted faults could not do what the plan said.
     - moderate
     - The circuit fault that is built exchanges Cf1 and Cf2. The model fault and the layout fault wait for the
       model and the layout.
     - [[fault]] swap_divider; pending rows for the other two
   * - DR13
     - K above 1 alone does not prove stability.
     - minor
     - The stability bench prints mu_min and delta_max beside k_min.
     - stability bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - One reference with fixed mirror ratios makes I3 proportional to it, so gm2/gm3 hardly moves with the
       code.
     - serious
     - The injector reference is a copy of M2's reference less a fixed current, so a code step adds the same
       current to M2 and the injector (42 units each). gm2/gm3 spans 1.47 over the codes at tt.
     - cancel bench (I3 and gm2/gm3 at every code); rows i3_flat (met) and trim_span (missed)
   * - 2
     - Every corner row passes with the null outside the trim range.
     - serious
     - The unclamped predicted code must lie inside 0 to 15 at every corner. The I2 range is 2.88 to 5.26 mA
       at tt, 9.0 mW at code 15.
     - row cancel_in_range (met at every corner); row trim_span (missed)
   * - 3
     - The measured gain cannot move the code that the procedure picks.
     - serious
     - Not built yet. The procedure will compute the cancelling path's gain from Gy, af and the divider, and a
       test will move only the gain slope.
     - pending with the procedure
   * - 4
     - NF is checked only at 1 GHz, though the band reaches 2.5 GHz.
     - serious
     - The trim bench sweeps .noise from 0.3 to 2.5 GHz at every code and prints the worst. NF over the band
       reaches 5.0 dB at tt.
     - row nf_band (missed)

Review of the first circuit and of the redesign plan
----------------------------------------------------

The first circuit was reviewed on its schematic (FC1 to FC12), and the plan for its redesign by reading and hand
calculation (RP1 to RP7). Figures in the fix column are from the schematic run of the redesigned circuit,
``signoff run signoff/rajah_hush.toml``, at the corner named, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - FC1
     - The top of the band was lost to the poles at y and rf_out while the bottom had 6 to 7 dB to spare.
     - serious
     - The design point is derived in doc/design.rst (poles at y and rf_out, null ratio, noise terms). One Cf1
       unit takes load off y, and Mi at 0.13 um with more current lowers the matching stage's output
       resistance. S21 at 2.5 GHz is now 10.1 dB at tt and 9.5 dB at slow_lowr on the schematic, still short at
       slow and slow_lowr.
     - row s21_band (pending)
   * - FC2
     - Zin was 76 - 28j ohm at 0.32 GHz and 30 - 35j ohm at 2.5 GHz, with 1.5 pF of divider at x.
     - serious
     - Cf2 is 30 units instead of 40, which takes x's load from the divider to 1.2 pF, and Cin has six plates.
       Zin is 72 - 30j ohm at 0.3 GHz and 28 - 31j ohm at 2.5 GHz at tt. S11 is -7.4 dB at tt and -6.95 dB at
       slow, where it still misses by 0.05 dB.
     - row s11_band (pending)
   * - FC3
     - s was 0.68 against 0.11 in the reference's capacitive circuit.
     - serious
     - s stays high (0.667 at 1 GHz, code 8) on purpose. The cancelling path then carries more than half of the
       gain, so M2's and the injector's noise, 51 % of the output noise, is referred to the input through
       k3 A + s gm2/gm3 = 10.8 rather than about 5. The figures are in doc/design.rst, Design equations. The
       cancel bench prints s.
     - cancel bench (s); rows s11_band, iip3
   * - FC4
     - NF at 1 GHz missed 4.0 dB at slow_lowr at every code, with M2 out of saturation.
     - serious
     - The cascode bias is a diode over an NMOS in triode, which follows M2's saturation voltage, and M3 sits in
       an isolbox. M2 and M2c keep at least 24 mV at every corner and both end codes. NF at the picked code is
       3.49 dB at tt and 4.04 dB at slow_lowr, just over the limit.
     - rows nf_trimmed (pending at slow_lowr), headroom
   * - FC5
     - NF was least at the top code, away from the null.
     - moderate
     - NF still falls with code at tt, slow and slow_lowr. The trim bench prints NF at every code and the excess
       of the picked code over the best, which is 0.03 dB at tt.
     - rows trim_excess, trim_excess_mismatch
   * - FC6
     - s21_1g_db was taken at 0.65 GHz.
     - serious
     - The sparam deck measures it at 1 GHz by frequency.
     - sparam bench
   * - FC7
     - The span, I3's spread, the predicted margin and the least share were computed in bench code that no test
       reached.
     - serious
     - The arithmetic is in hush.cancellation and hush.figures, with known-answer tests that give the codes in
       both orders.
     - tests/test_cancellation.py, tests/test_figures.py
   * - FC8
     - A nan could vanish through max().
     - serious
     - hush.bench.values and emit refuse non-finite values.
     - tests/test_bench.py
   * - FC9
     - Several measurement tests could not fail on the slips they guard.
     - serious
     - An asymmetric complex two-port at three frequencies for K, mu and delta, both IM3 orders, unequal Cf1 and
       Cf2, and a fake ngspice that exits 1 or prints an error.
     - tests/test_stability.py, tests/test_twotone.py, tests/test_cancellation.py, tests/test_bench.py
   * - FC10
     - A pending reason did not match its run.
     - minor
     - Each reason in signoff/pending is restated from the last schematic run.
     - signoff/pending
   * - FC11
     - ``make tt`` stopped at the first missed row.
     - moderate
     - scripts/typical.py runs every bench, lists the missed rows at the end and fails only where a bench
       could not run.
     - tests/test_typical.py
   * - FC12
     - The RF point and the trim's bias did not hold together.
     - serious
     - The bias was redesigned around the RF point: the tracking cascode bias, the isolated M3 and I3 held by a
       servo (RP2). The typical null sits at code 13.1, and the in-circuit prediction finds it within 0.15 codes.
       At slow and slow_cold the null leaves the top of the range, and the span is 1.46 at fast.
     - rows cancel_typical, cancel_in_range and trim_span (pending)
   * - RP1
     - Avc* and k3 alone in the circuit put the prediction about 3 codes off.
     - serious
     - The cancel bench measures gm2_eff and gm3_eff into a shorted rf_out from test voltages at a and g3 at
       1 GHz, besides Avc* and k3 from a test current at y, and predicts the null from their crossing.
     - row cancel_typical (0.15 codes at tt)
   * - RP2
     - I3 as a difference of large currents moves the null far outside the range under mismatch.
     - serious
     - I3 is set by a replica of M3 and a servo on the injector (Bias and trim in doc/design.rst). The trim
       bench runs the 20 mismatch samples through the procedure.
     - rows i3_flat, trim_excess_mismatch
   * - RP3
     - The matching stage and the bias could not give 1 mW without NF.
     - serious
     - The power came from neither: the null ratio itself changed (one Cf1 unit, 30 Cf2 units), and Mi runs at
       2.3 mA, more than before. Power at code 15 is 9.33 mW at tt.
     - rows power_max_code, nf_trimmed
   * - RP4
     - Magic does not extract the isolbox, and its junction sits on rf_out.
     - serious
     - cancelling_stage instantiates the kit's isolbox at its drawn size (16.04 um by 7.59 um for M3). The
       extracted view is Magic's extraction plus the isolbox instances, checked against the drawn wells
       (doc/layout.rst).
     - s21_band; the core's configuration of kind analog
   * - RP5
     - Headroom was printed at code 15 only.
     - minor
     - The headroom bench prints every margin at codes 0 and 15 from the operating point, the servo's
       devices included.
     - row headroom
   * - RP6
     - Coupling from a to y, g3 or C3 moves the null by about 0.8 code per 10 fF.
     - minor
     - Node a is routed away from y, g3 and C3. The extraction gives 3.9 fF from a to y, nearly all inside the
       divider, and none to g3 (doc/layout.rst).
     - extracted netlist; row cancel_typical
   * - RP7
     - The isolbox junction could forward-bias when the supply collapses.
     - minor
     - A supply collapse from 1.2 V to 0 in 10 ns in power-down was run on a scratch copy by the reviewer of the
       servo: rf_out rose at most 0.15 V above vdd and the junction carried at most 2.4 uA of displacement
       current. The isolbox model has no bipolar action, so this is stated as outside the model.
     - the review's scratch run, recorded here

Review of the servo and the bias
--------------------------------

The change of topology (the isolated M3, the tracking cascode bias and the I3 servo) was reviewed by a reviewer
who had no part in it, on scratch copies, at the five corners and the fast, hot, low-supply crossing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - TR1
     - An OTA that drives the injector's gate must pull it below its own input level. At ff, 85 C, 1.14 V,
       code 15 its output device was 96 mV out of saturation and I3 rose 32 % over the codes.
     - serious
     - The OTA drives an NMOS second stage into the injector's reference diode. The second stage is still
       out of saturation at slow and slow_lowr at code 15 (headroom bench), where the injector needs its largest
       Vsg, and I3 then rises by up to 12 % over the codes.
     - rows headroom (pending), i3_flat
   * - TR2
     - The OTA's low gain let I3 rise with the code and cost trim span.
     - moderate
     - Partly fixed. The OTA's devices are 3 um long and the output sits near an NMOS Vgs, but I3 still rises
       9 % over the codes at tt. The span is 1.53 at tt and 1.46 at fast.
     - rows i3_flat, trim_span (pending)
   * - TR3
     - vbc does not follow the code, so M2's margin falls at code 15 (5.8 mV at slow_cold, 4 of 20 mismatch
       samples below 0).
     - serious
     - Open. The triode device is longer (2.6 um), which gives M2 24 mV at slow_cold, code 15, on the nominal
       schematic. Feeding the vbc leg a copy of the DAC's current is the fix named and not built.
     - row headroom
   * - TR4
     - The OTA's gate on rf_out cost 0.2 dB of S21 at 2.5 GHz.
     - moderate
     - rf_out reaches the pair through 21 kohm.
     - row s21_band
   * - TR5
     - The isolbox sizes in the schematic were smaller than the devices need.
     - moderate
     - The schematic carries the drawn sizes (16.04 um by 7.59 um, and 5.4 um by 6.54 um for the replica).
     - LVS of the core; row s21_band
   * - TR6
     - M2's replica cascode was 1/16 of M2c, not 1/42, so the DAC steps were 2 % nonlinear.
     - minor
     - It is M2c/42 (4.286 um), and scripts/tune.py keeps it so when M2c changes.
     - cancel bench (I2 at every code)
   * - TR7
     - No bench showed the servo's stability or its start-up.
     - minor
     - The servo bench steps 50 uA into rf_out and wakes the macro from power-down at codes 0 and 15. Rows
       servo_stable (swing past the level at most 20 %) and servo_wake (at most 10 us).
     - rows servo_stable, servo_wake

Second review of the servo
--------------------------

The final servo (second stage into the injector's reference diode, its power-down switch and the sense
resistor) was reviewed again by a reviewer who had no part in it, on scratch copies, with a loop-gain deck that
breaks the loop at the pair's gate by double injection. It found the loop stable at every corner and code
(phase margin 78 to 89 degrees, gain margin at least 27.6 dB, unity-gain frequency 0.4 to 2 MHz, DC loop gain
21 to 38 dB), the servo's noise at 0.3 to 0.6 % of the output noise at 1 GHz, and wake-up, power-down and a
supply collapse sound. It marked TR4 and TR6 closed, TR5 closed on the schematic and TR7 partly closed, and
TR1, TR2 and TR3 open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - TS1
     - At ff, 1.26 V and 85 C (outside the locked corners and the crossings) the OTA's output cannot go low
       enough at code 0. Its output device is 153 mV out of saturation, the loop is open, I3 falls to 123 uA
       and NF at 1 GHz reaches 5.9 dB. At fast (-40 C) the same device is 32 mV out at code 0.
     - serious
     - Built on the schematic and in the drawn core. The DAC's off units run into vbinj (port ioff) instead of
       vss, so the second stage carries 114 to 122 uA over the codes at tt instead of 54 to 122 uA, and xg2 is
       1.3 um by 0.13 um, whose Vdsat stays near 0.3 V at a high Vgs. No source resistor was needed. Headroom
       bench: the OTA's output device keeps 222 mV at fast, code 0, and xg2 keeps 28 mV at slow and slow_lowr,
       code 15. At ff, 1.26 V, 85 C (headroom and cancel benches on a scratch configuration with that corner)
       the loop stays closed: I3 is 0.415 to 0.423 mA over the codes, the least margin is 12 mV (the OTA's
       output device at code 0) and NF at 1 GHz is 4.36 to 4.66 dB. The OTA's tail stays out of saturation at
       slow and slow_lowr (-17 mV) and slow_cold (-53 mV) at every code, which the feed-forward does not move.
     - row headroom (pending)
   * - TS2
     - The OTA's gain (26 to 41) is the whole cause of I3's drift with the code, which costs trim_span at slow
       and fast (1.498 and 1.475, against 1.63 and 1.61 with I3 held).
     - moderate
     - Built with TS1's feed-forward. I3 spreads 1.1 % over the codes at tt and 0.7 to 1.3 % over the five
       corners, and the span is 1.625, 1.614, 1.595, 1.575 and 1.614 at tt, slow, fast, slow_cold and slow_lowr
       (cancel bench).
     - rows i3_flat, trim_span
   * - TS3
     - servo_stable measured the static error of the loop, not a swing past the settled level.
     - moderate
     - Fixed. The servo bench now seeks the swing after the peak and prints the static residue beside it
       (1.2 to 8.4 %).
     - row servo_stable
   * - TS4
     - The one-finger M3 replica dominates I3's mismatch: sigma 9.0 % over 20 samples at tt, 6.6 % of gm3,
       about 3.5 codes of null per sigma.
     - moderate
     - Open. The fix named is a replica of eight one-finger instances interleaved with M3 (0.16 mW more).
       NF at the picked code stays within 0.06 dB of the best code in all 20 samples, because NF falls with
       the code.
     - row trim_excess_mismatch
   * - TS5
     - The headroom records named only the second stage at slow, code 15.
     - minor
     - The pending reason names every device below zero. The second stage's -154 mV at slow, code 15 moves I3
       by less than the OTA's finite gain already does, and the null by under 0.01 code.
     - row headroom

Review of the fed-forward trim step
-----------------------------------

The DAC's off current into the injector's diode (TS1, TS2) is a change of topology, and it was reviewed by a
reviewer who had no part in it, on a scratch copy, with operating-point, noise and transient decks of its
own on the schematic and the 20 fixed-seed mismatch draws. It found no serious fault. The DAC's units keep 55
mV or more at slow with the bit on and 71 mV with it off, the on and off unit currents differ by 0.7 %, I2
steps by 156 to 184 uA a code, and the supply's step is 1.026 to 1.029 of I2's at every corner, so the trim
procedure's reading holds. The injector's share of the output noise at 1 GHz and tt is 20.3 % at code 0
against 22.0 % before, and the DAC's units add 0.14 %. Wake-up, a supply collapse and I3 over the codes (at
most 1.9 % at ff, 1.26 V, 85 C) passed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - TF1
     - The power bench read power-down from a 6 us transient started at zero, before the OTA's 10 pF had
       charged through leakage. At slow, code 15 it read 0.16 uA against 1.03 uA at DC. At ff, 1.14 V, 85 C
       (a crossing) the leak through the power-down switch and xg2 into the injector's diode, mirrored 39
       times, gives 13.8 uA. The old circuit gave 13.9 uA there.
     - moderate
     - The bench now takes power-down from the operating point at codes 0 and 15 (0.38 uA at tt, 1.03 uA at
       slow). The leak at the hot fast crossing is not closed; the fix named is to hold vbinj at vdd in
       power-down, or a longer or stacked switch.
     - row power_down; pending row crossings
   * - TF2
     - Under mismatch at slow, code 15, xg2 leaves saturation in 3 of 20 samples (-21 to -10 mV, 28 mV
       nominal), and at ff, 1.26 V, 85 C, code 0 the OTA's output device in 3 of 20 (down to -18 mV). The
       loop stays closed in every sample, with I3 spreading at most 3.1 % over the codes.
     - minor
     - None for function. Margins of about 60 mV at 3 sigma would need both devices resized.
     - row headroom
   * - TF3
     - The README's results table still showed the circuit before the change.
     - minor
     - Rewritten by ``make results`` from the run of this tree.
     - README
   * - TF4
     - doc/design.rst gave xg2's rise as 0.3 uA a code, against 0.5 uA at the operating point, because the
       injector's ratio is 37.6 to 38.3 at its lower drain voltage.
     - minor
     - Reworded with both figures.
     - doc/design.rst

Review of the extracted core
----------------------------

The drawn core was reviewed after its benches moved onto the extraction, from a clean clone's CI run, its logs
and operating-point runs of the extracted core at the corners. The rows below are the findings on the benches
and the views. Figures are from the extracted core, and the answers give the figures of
``signoff run signoff/rajah_hush.toml`` on this tree. The pass that answers them kept the topology, so no row
below needed a review of a new topology.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - EC1
     - Power met its limit on the nominal die only. Three of the 20 mismatch samples at tt drew 10.00 to
       10.19 mW at code 15 against 9.33 mW nominal, with a sigma of 4.9 %.
     - serious
     - The trim bench prints the supply power at code 15 of each run, and the own row power_mismatch holds
       each of the 20 samples at tt to 10 mW. The headroom bench's currents over the same seeds show that M2's
       ratio to its two-finger replica (4.87 %) sets the spread. The iref copies (1.7 and 3.1 %), the replica's
       reference (2.8 %) and Mp over xp0 (1.9 %) add less, and they were not resized in this pass. A replica of 3 % needs 313 uA, 0.23 mW more. With this
       pass's cancelling stage the samples draw 8.80 to 10.02 mW (sigma 0.32 mW), and one sample stays over
       the limit. The row is pending with the bound in doc/design.rst (Matching of the references).
     - own row power_mismatch over the 20 samples; power_max_code; tests/test_bench.py (power figure),
       tests/test_results_table.py (samples over the limit)
   * - EC2
     - The cascode bias left its tracking region at the slow corners, and the headroom row did not watch it.
     - serious
     - The headroom bench now finds every current-carrying device of the bias chain, the replicas, the OTA
       and the DAC by its terminals, judges the least margin over an extraction's fingers at codes 0 and 15,
       and names the devices in triode by design. It shows xpc in triode at tt (-14 mV), slow_cold (-11 mV)
       and slow and slow_lowr (-143 mV). A source of its own for xpc was run on scratch copies and is not
       enough (-77 mV at slow), because xnt's Vds rises faster with temperature than M2's Vdsat. A reference
       that follows M2's Vdsat is a change of topology, not made in this pass, and the row is pending.
     - own row headroom at every corner, codes 0 and 15; tests/test_bench.py (worst finger in both orders,
       a finger in triode, a missing finger)
   * - EC3
     - The bound of the band edge treated rf_out's capacitance as fixed.
     - serious
     - doc/design.rst budgets rf_out and d2 (Capacitance at rf_out and d2) and x and y (Input at the band
       edge) device by device from the extracted core's operating point, with S21 at 2.5 GHz at codes 0 and
       15 within 0.02 dB of the run (0.27 to 0.32 dB when the listed parts replace the measured C_out) and
       S11 within 0.01 dB. The injector at 26 fingers, M3's isolbox with its NWell on out, the divider's bottom
       plates on a and Cin at four plates were drawn and kept. S21 now misses at slow_lowr among the five
       corners (9.96 dB), and S11 at slow (-6.61 dB) and slow_lowr (-6.99 dB). The levers not kept are in doc/notes.rst.
     - s21_band, s11_band, nf_trimmed at every corner, extracted; budget bench; tests/test_admittance.py
   * - EC4
     - The trim range lay where it was not used, and codes 0 to 11 set the worst S21.
     - moderate
     - Code 0's reference rose to 64 uA and the DAC's unit to 0.93 of its diode, so I2 runs from 2.67 to
       5.04 mA and S21 at code 0 gained 0.18 to 0.19 dB at every corner with trim_span at 1.509 or more. With
       this pass's cancelling stage the nulls lie at code 12.5 at tt and slow_lowr and 9.3 at fast, and above
       15 at slow (17.6) and slow_cold (23.6), where NF still falls with the code. A further step at code 0
       would take trim_span below 1.5 at slow_cold.
     - cancel_in_range, trim_span, s21_band; cancel bench at the five corners
   * - EC5
     - cancel_typical could pass on a clamp. At tt Mi's share still falls at code 15 (0.0401 % to 0.0348 %),
       the least share was read as code 15 itself, and a null at code 17 would have read the same 0.05 codes.
     - moderate
     - The least share is the vertex of the parabola through the least code and its neighbours, or through
       the three end codes, and may lie outside the range. A flat or straight end has no vertex, and the row
       then has no value and fails. At tt the vertex is at code 15.04 and the error 0.094 codes.
     - tests/test_cancellation.py (vertices at 17.2, 15.4, -0.3 and -2.6 in both orders, a square-law
       share, flat, straight, non-finite and garbled shares); cancel bench at tt; row cancel_typical
   * - EC6
     - The datasheet's known limits named only the slow corners, while tt misses S21 (9.64 dB) and S11
       (-6.60 dB) and slow_cold misses S11 (-6.63 dB). The Touchstone files held the fixture (300 fF and
       two 1 nF blocks), so an integrator who adds the mixer counts it twice.
     - moderate
     - ``make results`` writes the list of every missed row from the run that the datasheet's tables name,
       with each corner's figure, stretch rows apart. The touchstone bench puts its ports on the pins, feeds
       the other pins from ideal DC sources and holds rf_out at its own level through port 2's source, and
       the views index and the datasheet say so.
     - tests/test_results_table.py (bounds both ways, worst code in both orders, tt listed, stretch, core and
       mismatch rows); tests/test_datasheet.py (port 2's DC current); touchstone bench at tt; make views
   * - EC7
     - servo_wake was timed from whatever state ngspice's transient fallback left, where the power-down
       operating point of the servo deck failed.
     - minor
     - The servo bench finds the power-down point with a 1e12 ohm node shunt in a run of its own, and its
       transient starts from that point held by ``.ic``, without the shunt. It fails on any fallback and
       prints rf_out's drift before the wake (under 5 uV). At tt servo_wake is 0.742 us and servo_stable
       0.0046 %, as before, and the bench takes 131 s instead of 379 s. At slow_cold servo_wake is 0.864 us,
       against 1.559 us from the fallback.
     - tests/test_servo.py (settling time, step figures, worst over the codes, the wave's reader); servo
       bench at tt and slow_cold; rows servo_stable, servo_wake
   * - EC8
     - At ff, 1.26 V, 85 C xa2 was 155 mV in triode and I3 0.15 mA against 0.46 mA
     - moderate
     - PMOS second stage into a 1:8 mirror, xa2 keeps 116 mV there
     - crossing fast_hot_high, headroom and cancel benches
   * - EC9
     - The bias generator drawn with M2's replica joined pdn to vbc, unmatched
     - minor
     - vbc's stack moved below the power-down tracks
     - make core's match of the block
   * - EC10
     - Known limits and the pending reasons named fewer corners than S21, S11 and NF miss at, read as met over
       temperature
     - minor
     - The typical die at 85 C and the slow die at 1.26 V are named in words
     - signoff/pending, datasheet


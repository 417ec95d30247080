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

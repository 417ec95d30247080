Design
======

rajah-hush amplifies 0.3 to 2.5 GHz from a 50 ohm source into a 300 fF mixer input. The matching stage Mi is
a common-source NMOS with shunt feedback through Rf, loaded by the PMOS current source Mp. Its channel noise
appears at x and y with the same sign. The capacitive divider Cf2 (x to a) and Cf1 (a to y) taps node a, which
carries that noise but only a fraction s of the signal. M2, cascoded by M2c, turns va into a current at rf_out,
and the source follower M3 adds vy through C3. When gm2/gm3 = k3 Avc*, Mi's noise cancels at rf_out while the
two signal paths add.

Bias and trim
-------------

Figures in this section are from the schematic at tt in ``signoff run signoff/rajah_hush.toml`` (cancel and
power benches).

The macro sinks 50 uA at iref into a diode of four 1 um by 1 um units. One NMOS copy feeds the PMOS reference
(vbp) that sets Mp (38 units, 1.9 mA), the code-0 part of the cancelling-stage reference, the fixed current of
the injector reference and the 25 uA of the cascode bias. A second copy feeds the DAC's unit reference, so
one DAC unit carries about 4 uA.

The cancelling-stage reference is M2's replica (1/42 of M2, cascoded like M2). The DAC adds its current to
the replica, so each code adds 42 units to I2, about 0.16 mA. A copy of the replica pulls the same current
from the injector's diode (1/42 of the injector), which also receives the fixed current. The injector then
carries I2 less 42 times the fixed current, so a code step raises M2's and the injector's current alike and
leaves I3 near 0.8 mA (5 % spread over the codes at tt). gm2/gm3 rises from 6.2 to 9.1 over the codes at tt.

With iref at 0 every mirror is off. Mp, M2 and the injector then carry no current, and the supply current is
0.02 uA at tt (power bench).

The DAC has 15 PMOS units (1, 2, 4 and 8 per bit, 1 um by 2 um). A bit that is off steers its units to vss,
so the units stay biased and the supply current still steps by one M2 step a code.

Design point
------------

The tables below are written by ``make design-point`` from the oppoint bench at tt and code 8, on the
schematic with its estimated wire loads. The node capacitance adds each MOS terminal's capacitance from the
operating point, the wire loads and, at rf_out, the 300 fF mixer. The divider, C3 and Cin are left out.

.. design point begins

Run: ``signoff sim signoff/rajah_hush.toml oppoint --corner tt``, schematic view.

.. list-table:: Devices at tt, code 8
   :header-rows: 1

   * - Device
     - Id (mA)
     - gm (mS)
     - gds (mS)
     - gm/Id (1/V)
     - Vds - Vdsat (mV)
     - Target of the plan
   * - Mi
     - 1.86
     - 19.5
     - 1.05
     - 10.5
     - 330
     - gm 27 mS at 2.5 mA
   * - Mp
     - 1.86
     - 10.1
     - 0.25
     - 5.4
     - 388
     - 2.5 mA
   * - M2
     - 4.16
     - 55.1
     - 4.87
     - 13.3
     - 80
     - gm 50 mS at 3.8 mA, gm/Id near 13
   * - M2c
     - 4.16
     - 45.6
     - 3.99
     - 11.0
     - 103
     - same current as M2
   * - M3
     - 0.79
     - 7.0
     - 0.40
     - 8.8
     - 465
     - gm 8.5 mS at 1.2 mA
   * - injector
     - 3.37
     - 16.4
     - 0.33
     - 4.9
     - 338
     - I2 - I3

.. list-table:: Capacitance at the named nodes, tt, code 8
   :header-rows: 1

   * - Node
     - C (fF)
     - Target of the plan
   * - x
     - 223
     - set by the S11 row
   * - y
     - 150
     - none given
   * - a (Ca)
     - 519
     - at most 600 fF
   * - g3 (Cg3)
     - 46
     - none given
   * - rf_out
     - 662
     - at most 480 fF with the mixer

.. design point ends

Sizing notes
------------

The leaf cells are written as SPICE sources in leaves/, one block a file, with a short label above each group
of devices. ``make schematics`` types out the xschem schematic and symbol of each cell from its source
(scripts/draw_schematics.py), and a test checks that xschem's netlist of each schematic equals its source.

- Mi is 0.2 um long. In this kit a 0.2 um NMOS carries about twice the current per um of a 0.13 um one at the
  same Vgs (reverse short-channel effect) and has a higher gm/gds.
- Rf is about 480 ohm rather than the plan's 400 ohm, because the load at y is only about 600 ohm.
- Cf1 and Cf2 are 2 and 40 units of 120 fF (0.24 pF and 4.8 pF). The large Cf2 lowers Avc* towards
  (Rs + Rf)/Rs times a ratio that Ca no longer dominates, and raises s, so the cancelling path carries more of
  the gain. The price is S11 at 2.5 GHz.
- M3 is narrow (26 um) so that gm3 is 7 mS at 0.8 mA. The null then falls inside the trim range with I2 below
  5.3 mA, which keeps the supply power at code 15 near 9 mW.
- M2c is 240 um, narrower than M2, to take capacitance off rf_out (660 fF with the mixer at code 8).
- The sizes of Mi, Mp, Rf, the divider, M2c, M3, the injector, the fixed current and the code-0 reference were
  chosen by a local random search over these ten values on the tt benches (S21, S11, NF, the predicted and the
  least-share code, the power at code 15 and the headroom at slow), run outside the project on scratch copies.

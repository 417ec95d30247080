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

The macro sinks 50 uA at iref into a diode of four 1 um by 1 um units. One NMOS copy feeds the PMOS reference
(vbp) that sets Mp (40 units, 2.0 mA), the code-0 part of the cancelling-stage reference, the fixed current of
the injector reference and the 25 uA of the cascode bias. A second copy feeds the DAC's unit reference, so
one DAC unit carries about 4.2 uA.

The cancelling-stage reference is M2's replica (1/42 of M2, cascoded like M2). The DAC adds its current to
the replica, so each code adds 42 units to I2, about 0.17 mA. A copy of the replica pulls the same current
from the injector's diode (1/42 of the injector), which also receives the fixed current. The injector then
carries I2 less 42 times the fixed current, so a code step raises M2's and the injector's current alike and
leaves I3 near 0.95 mA. gm2/gm3 rises with the code.

With iref at 0 every mirror is off. Mp, M2 and the injector then carry no current, and the supply current is
0.03 uA at tt (power bench).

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
     - 1.96
     - 21.4
     - 1.17
     - 10.9
     - 325
     - gm 27 mS at 2.5 mA
   * - Mp
     - 1.96
     - 10.6
     - 0.26
     - 5.4
     - 398
     - 2.5 mA
   * - M2
     - 4.17
     - 55.2
     - 4.52
     - 13.2
     - 117
     - gm 50 mS at 3.8 mA, gm/Id near 13
   * - M2c
     - 4.17
     - 54.6
     - 5.74
     - 13.1
     - 48
     - same current as M2
   * - M3
     - 0.98
     - 7.8
     - 0.42
     - 7.9
     - 483
     - gm 8.5 mS at 1.2 mA
   * - injector
     - 3.19
     - 15.2
     - 0.28
     - 4.8
     - 371
     - I2 - I3

.. list-table:: Capacitance at the named nodes, tt, code 8
   :header-rows: 1

   * - Node
     - C (fF)
     - Target of the plan
   * - x
     - 249
     - set by the S11 row
   * - y
     - 165
     - none given
   * - a (Ca)
     - 515
     - at most 600 fF
   * - g3 (Cg3)
     - 44
     - none given
   * - rf_out
     - 757
     - at most 480 fF with the mixer

.. design point ends

Sizing notes
------------

- Mi is 0.2 um long. In this kit a 0.2 um NMOS carries about twice the current per um of a 0.13 um one at the
  same Vgs (reverse short-channel effect) and has a higher gm/gds.
- Rf is about 550 ohm rather than the plan's 400 ohm, because the load at y is only about 560 ohm.
- Cf1 and Cf2 are 2 and 17 units of 120 fF. A larger Cf1 lowers Avc*, but s falls towards zero once Cf1
  approaches Cf2 / A.
- M3 is narrow (24 um) so that gm3 is 7.8 mS at 1 mA. The null then falls inside the trim range with I2 below
  5.4 mA, which keeps the supply power at code 15 under 10 mW.

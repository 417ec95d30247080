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

Trim procedure
--------------

hush/trim.py picks the trim code from what a tester measures at each of the 16 codes: the gain at 1 GHz into
the mixer load and the supply current. M2's current is taken as I2 at code 0 plus a share beta of the rise of
the supply current, and gm2/gm3 as its code-0 value times (I2/I2(0))^n. A least-squares fit of the linear gain
G = Gy + Ga gm2/gm3, with Ga fixed at rho Gy and rho = s/(k3 A), then gives gm2/gm3 at code 0, and the
procedure returns the code whose gm2/gm3 lies nearest k3 Avc*. The five constants are typical-corner figures
of the trim bench (s, A, k3 and Avc* at 1 GHz as means over the codes, M2's current and gm at codes 0 and 15,
and the supply current). ``make trim-constants`` runs the bench at tt and writes them into hush/trim.py.

The trim bench on the schematic, with the constants from its tt run, gives the following.

.. list-table:: Trim procedure against the circuit
   :header-rows: 1

   * - Corner
     - Picked code
     - Code of least NF
     - Code of least Mi share
     - gm2/gm3 at code 0, fitted
     - NF at the picked code (dB)
   * - tt
     - 15
     - 15
     - 8.5
     - 1.97
     - 3.39
   * - slow
     - 15
     - 15
     - 11.1
     - 1.74
     - 3.89
   * - fast
     - 15
     - 15
     - 7.1
     - 1.57
     - 2.85
   * - slow_cold
     - 15
     - 15
     - 8.4
     - 1.92
     - 2.72
   * - slow_lowr
     - 15
     - 15
     - 7.2
     - 1.39
     - 4.31

The procedure misses the null on today's circuit. In the circuit gm2/gm3 is 6.17 at code 0 at tt, and the
gain rises by 1.09 dB over the codes, where Gy (1 + rho gm2/gm3) with the circuit's s, A and k3 would rise by
1.9 dB. A run of the trim bench at tt that also printed v(rf_out)/v(xdut.x) showed why: its magnitude over
that of k3 A + s gm2/gm3 falls by 9 % from code 0 to code 15, so af is not constant over the codes. The fit
then reads the small slope as a small gm2/gm3. NF is least at code 15 at every corner, so the picked code
costs no NF against the best code, and trim_excess holds although the pick lies 6.5 codes above the least
Mi share at tt. In 20 mismatch samples at tt the procedure also picks code 15 every time, while the least
Mi share moves between codes 1.6 and 15.

The procedure is sensitive to its constants as well. Near the null one code is about 2.6 % of gm2/gm3, and
the fit takes gm2/gm3 at code 0 from the gain slope over the intercept. In tests/test_trim.py, with the null
at code 7.3, I2(0) 20 % off moves the unclamped code by 12 to 14 codes, n off by 0.1 by 12 to 13 codes and rho
off by 20 % by 7 to 8 codes.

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
the supply current, and gm2/gm3 as its code-0 value times (I2/I2(0))^n. The output factor af falls as I2
rises, because the injector's and the cascode's conductances at rf_out grow with it, and the procedure carries
that as af(code)/af(0) = 1 - kappa (I2(code) - I2(0)). The linear gain is divided by this term, and a
least-squares fit of G = Gy + Ga gm2/gm3, with Ga fixed at rho Gy and rho = s/(k3 A), then gives gm2/gm3 at
code 0. The procedure returns the code whose gm2/gm3 lies nearest k3 Avc*.

The six constants are typical-corner figures of the trim bench, and ``make trim-constants`` writes them into
hush/trim.py. s, A and k3 in rho are taken under the source at 1 GHz. k3 and Avc* in the target are taken
under a test current at y, where rf_out stays still as it does at the null, and there k3 is 3 % lower. gm2/gm3
is the ratio of the in-circuit transconductances into a shorted rf_out at 1 GHz, the ratio whose crossing the
cancel bench finds within 0.55 codes of the least Mi share, and n is its exponent against I2 from codes 0 and
15. kappa is a least-squares line, against I2, through the linear gain over 1 + rho gm2/gm3.

At tt af itself, |v(rf_out)| / |v(g3) + (gm2/gm3) v(a)| with the signed in-circuit ratio, falls by 6.1 % from
code 0 to code 15, which alone gives kappa = 0.026 /mA. The gain over 1 + rho gm2/gm3 falls by 7.0 % (kappa =
0.030 /mA). Of the extra 0.9 %, about 0.7 % comes from s, which falls by 1.5 % over the codes, and 0.4 % from
the phases of A (-41 degrees), s (+13 degrees) and gm2/gm3 (-8 to -6 degrees), which make |k3 A + s gm2/gm3|
grow less than k3 |A| + |s| gm2/gm3. The procedure carries the second figure. With the first, gm2/gm3 at code 0
comes out 11 % low and the pick stays at code 15. A straight line in I2 leaves 0.07 % of the gain unexplained.

The trim bench on the schematic, with the constants from its tt run (kappa = 0.0304 /mA), gives the following.

.. list-table:: Trim procedure against the circuit
   :header-rows: 1

   * - Corner
     - Picked code (unclamped)
     - Code of least Mi share
     - Distance (codes)
     - NF at the picked code (dB)
     - Excess over the best code (dB)
     - kappa at the corner (1/mA)
   * - tt
     - 13 (12.5)
     - 12.2
     - 0.8
     - 3.62
     - 0.02
     - 0.0304
   * - slow
     - 5 (5.4)
     - 15.0
     - -10.0
     - 4.32
     - 0.21
     - 0.0262
   * - fast
     - 15 (52)
     - 11.7
     - 3.3
     - 3.05
     - 0.00
     - 0.0354
   * - slow_cold
     - 15 (63)
     - 15.0
     - 0.0
     - 3.05
     - 0.02
     - 0.0363
   * - slow_lowr
     - 2 (2.0)
     - 11.1
     - -9.1
     - 4.55
     - 0.30
     - 0.0256

The procedure finds the null at tt and misses it at slow, fast and slow_lowr. slow_cold lands only because the
pick and the least share both sit at code 15. With each corner's own constants in place of the typical ones,
the same records give codes 15.1 at slow, 12.2 at fast and 11.4 at slow_lowr, within half a code of the least
Mi share, so the model holds and its constants move over process. rho moves by -14 % to +21 % (A from 4.27 to
5.42, s from 0.63 to 0.71), kappa by -16 % to +19 %, I2(0) by -8 % to +6 % and n from 0.48 to 0.58. k3 Avc*
moves by less than 1 %, except at slow_lowr (-6 %, through Rf). Each of rho, kappa and I2(0) alone moves the
unclamped pick by 4 to 22 codes. NF falls with code up to code 15 at tt, slow and slow_lowr, so a low pick
costs NF: 0.30 dB at slow_lowr, just over the specification's 0.3 dB for trim_excess.

In 20 mismatch samples at tt the procedure picks codes 0 to 15 (mean 10.4), 14.4 codes below to 7.7 codes above
the least Mi share (standard deviation 6.7), and 4 samples land within one code of it. NF at the picked code
runs from 3.46 to 4.00 dB and its excess over the best code from 0 to 0.30 dB. With each sample's own constants
every pick lands within 0.55 codes of the least share. I2(0) (standard deviation 7.9 %) and n (3.7 %) move the
pick most, by 5.7 and 3.6 codes as standard deviations, and kappa (3.3 %) by 1.5 codes.

The procedure is this sensitive because one code is about 2.6 % of gm2/gm3 and the fit takes gm2/gm3 at code 0
from the gain slope over the intercept, while the gain rises by only 0.8 dB over the codes. In
tests/test_trim.py, with the null at code 7.3, I2(0) 20 % off moves the unclamped code by 12 to 14 codes, n off
by 0.1 by 12 to 13 codes, rho off by 20 % by 7 to 8 codes and kappa off by 10 % by 3 codes.

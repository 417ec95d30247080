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
the mixer load and the supply current. M2's current at code 0 is the supply current at code 0 less the rest of
the macro's current, a design constant, and each code adds a share beta of the supply-current step. gm2/gm3 is
its code-0 value times (I2/I2(0))^n. The output factor af falls as I2 rises, because the injector's and the
cascode's conductances at rf_out grow with it, and the procedure carries that as af(code)/af(0) = 1 - kappa
(I2(code) - I2(0)). The linear gain is divided by this term, and a least-squares line G = Gy + Ga gm2/gm3
through it gives the gain level Gy and the slope Ga gm2/gm3(0).

The gain level carries the matching stage's gain, Gy = gamma A with gamma = af0 |vx/vs| k3, so the procedure
reads A = Gy/gamma on each die. The divider's s = (Cf2 - A Cf1)/(Cf1 + Cf2 + Ca) then follows as
s0 - (A - A0) Cf1/(Cf1 + Cf2 + Ca), and rho = s/(k3 A). Ga is computed as rho Gy and never fitted on its own.
The line stays linear in Gy and in Ga gm2/gm3(0), so no iteration is needed. gm2/gm3 at code 0 is the slope
over rho Gy, which is k3 times the slope over gamma s. The procedure returns the code whose gm2/gm3 lies
nearest k3 Avc*.

The ten constants are typical-corner figures of the trim bench, and ``make trim-constants`` writes them into
hush/trim.py. s, A and k3 in rho are taken under the source at 1 GHz. k3 and Avc* in the target are taken
under a test current at y, where rf_out stays still as it does at the null. The divider share Cf1/(Cf1 + Cf2 +
Ca) comes from v(x), v(y) and v(a) in those two runs, where v(a) = p v(y) + q v(x) holds in both. It is 0.0430
at tt, and q - A p returns s to within rounding. gamma is the gain level that the procedure's own fit finds in
the tt record, over A. n is the exponent of the in-circuit gm2/gm3 against I2 from codes 0 and 15, and kappa
a least-squares line, against I2, through the linear gain over 1 + rho gm2/gm3. af itself falls by 7.4 % from
code 0 to code 15 at tt (kappa 0.029 /mA alone), and the gain over 1 + rho gm2/gm3 gives kappa = 0.032 /mA.

The terms move over process as follows. The trim bench prints each one at every corner.

.. list-table:: Design terms of the procedure over the corners, change against tt
   :header-rows: 1

   * - Term
     - tt
     - slow
     - fast
     - slow_cold
     - slow_lowr
   * - gamma
     - 0.644
     - +3.2 %
     - -12.5 %
     - +3.8 %
     - +3.5 %
   * - A
     - 4.98
     - -7.3 %
     - +9.6 %
     - +8.9 %
     - -13.6 %
   * - s
     - 0.674
     - +5.3 %
     - -6.4 %
     - +1.8 %
     - +5.3 %
   * - rho
     - 0.138
     - +13.2 %
     - -14.2 %
     - -6.6 %
     - +21.3 %
   * - Cf1/(Cf1 + Cf2 + Ca)
     - 0.0430
     - +1.7 %
     - -2.3 %
     - +0.7 %
     - +1.7 %
   * - kappa (1/mA)
     - 0.0322
     - -12.4 %
     - +7.0 %
     - +22.3 %
     - -13.6 %
   * - I2(0) (mA)
     - 3.05
     - -5.8 %
     - +5.9 %
     - -8.7 %
     - -5.8 %
   * - rest of the supply at code 0 (mA)
     - 2.49
     - -5.3 %
     - +5.9 %
     - -7.0 %
     - -5.3 %
   * - n
     - 0.561
     - -5.6 %
     - -22.9 %
     - -20.8 %
     - -5.6 %

gamma moves less than A except at fast. The supply current at code 0 less the typical rest gives I2(0) within
-6.2 % to +4.5 % over the corners, where a fixed I2(0) is off by -5.6 % to +9.5 %. In 20 mismatch samples at tt
the subtraction is off by 2.2 % (standard deviation) and a fixed I2(0) by 6.7 %, so the procedure subtracts. I2(0)
as a fixed share of the supply current at code 0 (0.551 at tt) holds within 0.8 % over the corners but is off by
2.9 % in the mismatch samples, where M2's mirror moves alone.

The trim bench on the schematic, with the constants from its tt run, gives the following. The last column is
the procedure with a fixed rho and a fixed I2(0), with its constants from the same tt run.

.. list-table:: Trim procedure against the circuit
   :header-rows: 1

   * - Corner
     - Picked code (unclamped)
     - Code of least Mi share
     - Distance (codes)
     - NF at the picked code (dB)
     - Excess over the best code (dB)
     - A read from Gy
     - Fixed rho: code (unclamped)
   * - tt
     - 4 (4.2)
     - 3.4
     - 0.6
     - 4.01
     - 0.12
     - 4.98
     - 4 (4.2)
   * - slow
     - 6 (5.6)
     - 6.6
     - -0.6
     - 4.44
     - 0.14
     - 4.97
     - 0 (-1.1)
   * - fast
     - 13 (13.2)
     - 0.0
     - 13.0
     - 3.44
     - 0.01
     - 6.12
     - 15 (43)
   * - slow_cold
     - 15 (22.1)
     - 8.8
     - 6.2
     - 3.25
     - 0.08
     - 7.38
     - 15 (68)
   * - slow_lowr
     - 6 (6.2)
     - 4.0
     - 2.0
     - 4.59
     - 0.15
     - 4.64
     - 0 (-3.6)

Reading A from the gain level brings slow and slow_lowr within 2 codes of the least Mi share, where the fixed
rho missed by 6.6 and 4.0 codes. fast and slow_cold still miss. There n is 21 to 23 % below its typical value,
and the fit's gain level takes up the error, so A reads 12 and 36 % high. With each corner's own n the same
records give codes 3.8 at fast and 13.5 at slow_cold, and with its own n and kappa 2.0 and 6.5. n is now the
term that moves the pick most over process. At fast the Mi share is least at code 0, and NF at the pick is
within 0.01 dB of the best code.

In 20 mismatch samples at tt the procedure picks codes 2 to 7 (mean 4.35), 2.8 codes below to 3.0 codes above
the least Mi share (standard deviation 1.5), and 9 samples land within one code of it, 15 within two. NF at the
picked code runs from 3.83 to 4.27 dB and its excess over the best code from 0.07 to 0.18 dB. With a fixed rho
and a fixed I2(0) the same records give codes 0 to 13, a standard deviation of 4.9 codes and 3 samples within
one code. Most of the gain comes from the slope: gm2/gm3 at code 0 is now the slope over gamma s/k3, and no
longer the slope over the intercept, which the fit extrapolates from the codes to no current in M2.

NF at 1 GHz falls with code at tt, from 4.09 dB at code 0 to 3.88 dB at code 15, while the Mi share is least at
code 3.4. A pick at the null therefore costs 0.12 dB at tt, and NF there is 4.01 dB, over the specification's
4.0 dB for nf_trimmed.

In tests/test_trim.py, with the null at code 7.3, I2(0) 20 % off moves the unclamped code by 3.5 to 3.7 codes, n
off by 0.1 by 3 to 4 codes, kappa off by 10 % by about 1 code, and gamma off by 2 % by 1 code. A gain level 15 %
high with the slope unchanged reads as A 15 % high and moves the pick down by 1.9 codes.

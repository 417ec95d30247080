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

Figures in this section are from the schematic at tt, in ``signoff sim signoff/rajah_hush.toml BENCH --corner
tt`` of the cancel, power, servo and oppoint benches, unless another run is named.

The macro sinks 50 uA at iref into a diode of four 1 um by 1 um units. One NMOS copy feeds the PMOS reference
(vbp), which sets Mp (48 units, 2.3 mA), the code-0 part of M2's reference (about 64 uA) and the 25 uA of the
cascode bias. A second copy feeds the DAC's unit reference, so one DAC unit carries about 3.75 uA (its diode is 1.86 um long against the units' 2 um). The DAC adds its
current to M2's replica (1/42 of M2, cascoded by a 1/42 copy of M2c), so each code adds about 0.158 mA to I2,
from 2.67 mA at code 0 to 5.04 mA at code 15 (cancel bench at tt).

The cascode bias vbc is a diode at M2c's current density over an NMOS in triode whose gate is also on vbc. d2
then sits at the triode device's Vds, which follows M2's saturation voltage over process and temperature, and
no resistor enters it, so slow and slow_lowr give the same margins.

M3's current is set directly. A one-finger replica of M3 (1/23, gate and drain on vdd, in its own isolbox) carries
18.6 to 19.6 uA from the iref mirror (xn3, 1.45 um by 1 um), so its source r3 sits at vdd less M3's Vgs at I3. A
five-transistor OTA compares r3 with rf_out, seen through 21 kohm so that the pair's gate stays off the output
node. Its output ota drives a PMOS second stage xg2p, whose current a 1:8 NMOS mirror (xg2d into xg2) takes out of
the injector's reference diode xinjr (1/39 of the 26-finger injector). The loop moves the injector until rf_out
sits at r3, which holds I3 at 0.436 to 0.465 mA over the codes and the five corners, 1 to 2.5 % above 23 times the
replica's current (cancel and headroom benches of ``signoff run signoff/rajah_hush.toml``). The 10 pF on the OTA's
output is the dominant pole. After a 50 uA step into rf_out (servo bench) rf_out swings at most 10.7 % past its
settled level (fast, code 0), with a static residue of 0.7 to 1.6 % of the first jump, and it settles within 0.95
to 2.5 us after iref returns from power-down. In power-down pdb is low and the pull-up xpu holds ota at vdd, so
xg2p is off, and a switch gated by vbc opens the mirror. With iref at 0 a copy of the iref diode (xpdn, 1 um by 0.5
um) lets a weak pull-up (xpdp, 0.3 um by 8 um) raise pdn, which pulls vb2 to ground through xpds and, through a
second inverter, vbp to vdd through xpdv. M2 and every PMOS mirror are then off. With iref at 50 uA xpdn carries
about twice a diode unit's current against less than 0.6 uA in the pull-up, so pdn stays below 3.3 mV at the five
corners and the three crossings of doc/notes.rst (Power-down leak at fast_hot_low). With iref at 0 the supply current of the extracted core is at most 0.025 uA at the five
corners and 0.56 uA at the crossings (fast_hot_high, power bench).

I3 is then no longer the difference of two large currents. The first circuit took the injector's reference as a
copy of M2's replica less a fixed current, so a 4 % error of a 10 um replica moved I3 by about 20 %.

The DAC has 15 PMOS units (1, 2, 4 and 8 per bit, 1 um by 2 um). A bit that is on steers its units into vb2,
and a bit that is off steers them into vbinj (the DAC's port ioff). The units stay biased either way, and the
supply current still steps by one M2 step a code, since the off current only replaces part of the diode's
current that xg2 sinks.

The off current feeds the code's step forward into the injector. With N the code, I_u the DAC's unit
(3.75 uA), I_b the code-0 part of M2's reference (63.7 uA) and the injector 39 times xinjr:

- I2 = 42 (I_b + N I_u), 2.67 mA at code 0 and 5.04 mA at code 15.
- The off units give I_off = (15 - N) I_u into vbinj, 56.3 uA at code 0 and none at code 15.
- xinjr carries what xg2 sinks less I_off, and the injector 39 times that, so I2 - I3 = 39 (I_g2 - I_off).
- Then I_g2 = (42 I_b - I3)/39 + 15 I_u + (3/39) N I_u. With I3 at 0.45 mA this is 57.0 + 56.3 = 113 uA at
  code 0, and it rises by 0.3 uA a code at an exact ratio of 39. Before the range was moved, the operating point
  gave 113.9, 117.8 and 121.6 uA at codes 0, 8 and 15 (0.5 uA a code), where xg2 carried the diode's whole current before, 53.6 to
  121.6 uA. The injector's drain sits about 0.1 V lower than its diode's, so its ratio is 38.3 at code 0 and
  37.6 at code 15 rather than 39.

The servo now makes up only the difference of the two ratios, about 4/42 of each step, so its finite gain costs
little and I3 stays within 1.3 % over the codes at tt (0.9 to 1.7 % over the corners, cancel bench).

I3 is set by xn3's width. At tt I3 is 0.449 mA and the null lies at code 13.9. With xn3 at 1.5 um I3 was
0.465 mA and the null moved to code 15.1, outside the range, and at 1.4 um (0.433 mA) NF at slow_lowr rose by
0.04 dB against 1.45 um (doc/notes.rst, Servo at the fast, hot, high-supply corner).

The OTA's output must stay above its tail node by xa2's Vdsat. The tail sits one pair Vgs below r3, and r3 one
Vgs of M3 below vdd, while the second stage holds the output one Vsg of xg2p and xrg's drop below vdd:

- V_tail = VDD - Vgs3 - Vgs,a
- V_ota = VDD - Vsg,g2p - I_p R_g
- Margin of xa2 = V_ota - V_tail - Vdsat,a = Vgs3 + Vgs,a - Vsg,g2p - I_p R_g - Vdsat,a

Both levels follow vdd, so the margin holds no supply term. On the extracted core (headroom bench of the same
run) ota sits at 0.56 to 0.80 V and the tail at 0.20 to 0.45 V over the five corners, and xa2 keeps at least
154 mV, the tail 43 mV (slow_cold), the pair's other side 232 mV and the mirror's output 324 mV. At ff, 1.26 V,
85 C (fast_hot_high in crossings/rajah_hush.toml) the tail rises to 0.53 V, ota stands at 0.82 to 0.85 V and
xa2 keeps 116 mV (``signoff sim crossings/rajah_hush.toml headroom --corner fast_hot_high``).

xg2p is four fingers of 9.6 um by 1 um, so that it runs near weak inversion (gm/Id 16.5 at tt, code 8, oppoint
bench on the schematic) and its Vsg stays small. In the kit's model a single finger of 38.4 um needs 0.58 V of
Vsg at 15 uA and tt, against 0.44 V for two fingers of 19.2 um (a scratch deck of one device), so the fingers
are kept under 10 um. I_p, what xg2 sinks over the mirror's ratio, is 11.5 to 15.3 uA over the codes and
corners. The stage's transconductance into xg2 is

- gm,eff = K gm,g2p / (1 + gm,g2p R_g), with K = gm,g2 / gm,g2d = 1.07 / 0.122 = 8.8 and gm,g2p R_g = 0.225 mS
  x 4.71 kohm = 1.06, so gm,eff = 0.96 mS at tt, code 8.

Without xrg it would be 2.0 mS, twice what xg2 gave as the second stage before (1.07 mS at the same current),
and the loop's unity-gain frequency with it. With the pair's gm of 46 uS, the injector's ratio of 38, about
7.4 mS at rf_out and Cc of 10.1 pF, f_u = gm,a gm,eff 38 / (2 pi G_out Cc) = 3.6 MHz.

The mirror multiplies the current noise of xg2d, xg2p and xrg by K^2 = 78 into xinjr, and the injector by 39
into rf_out. Below the loop's bandwidth the servo holds it, but in the band it set about half of the output
noise at 0.3 GHz before xcg was added (doc/notes.rst). xcg (18 um by 18 um, 0.49 pF) on g2g puts a pole at
gm,g2d / (2 pi C) = 40 MHz, which costs the loop about 5 degrees at f_u and divides that noise by 57 in power
at 0.3 GHz.

At slow, code 15 the injector takes its largest Vsg and leaves xg2 the least Vds. xg2 is therefore short
(0.13 um), where the channel is velocity saturated, so Vgs stays high while Vdsat stays low, and it has 11 mV
of margin at slow and slow_lowr, code 15. Since xg2's gate is g2g and not ota, this limit and xa2's are
set at different nodes. The tail's drain follows r3 and the pair, not the code, and a 1 um by 4 um tail
was 17 mV out of saturation at slow and 53 mV at slow_cold. The tail is therefore 0.3 um by 0.3 um: on the
iref mirror's gate its higher threshold leaves a Vdsat of 0.16 V at slow_cold against 0.24 V.

After power-down ota starts at vdd, and the tail's current (3.0 uA at slow_cold, 5.5 uA at tt) pulls it down over
Cc, so servo_wake is longest at slow_cold (2.5 us).

The cascode bias's source xpc hangs on vbp, so it has the Vsg and nearly the Vdsat of Mp's unit (0.30 V at tt,
0.33 V at slow). Its margin is VDD - Vgs(xnc) - Vds(xnt) - Vdsat(xpc). At slow vbc sits at 0.95 V (xnc's Vgs
0.62 V over xnt's 0.34 V), which leaves xpc 0.19 V, so xpc is in triode and carries 18 uA instead of 25 uA. On
the extracted core its margin is -14 mV at tt, -143 mV at slow and slow_lowr, -11 mV at slow_cold and +160 mV at
fast (headroom bench). The shortfall of current is what keeps d2 near 0.33 V at slow, because xnt's Vds is its
current times its channel resistance.

Matching of the references
~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply current at code 15 is Mp's 2.34 mA, I2 of 5.08 mA and about 0.4 mA of bias, and each is a copy of
iref through a chain of mirrors. Its spread over the mismatch samples follows Pelgrom's law:

- sigma(dI/I) = (gm/I) sigma(dVT), with sigma(dVT) = A_VT sqrt(1/A1 + 1/A2) and A1, A2 the gate areas of the two
  sides.
- The kit's mismatch library gives A_VT = 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos, 0.5 and
  0.33 % um for the current factor, and 2 nm of length and 4 nm of width for each instance, which do not scale
  with area. Copies made with m share one draw, and in the extraction every finger is an instance of its own.

The spread of each ratio below is measured on the extracted core at tt over the 20 fixed seeds, from the
currents that the headroom bench prints (``signoff sim signoff/rajah_hush.toml headroom --corner tt --samples 20
-j 2``). It was measured on the core before the servo's second stage changed. That change added devices to the
extraction, so the same seeds now draw other dies, and 600 seeds of a scratch deck give the supply power the
same spread on both cores (doc/notes.rst).

.. list-table:: Mirror ratios at code 15, extracted core, tt, 20 samples
   :header-rows: 1

   * - Ratio
     - Gate areas (um2)
     - sigma(dVT) (mV)
     - sigma, measured (%)
   * - M2 over its replica xm2r (two fingers of 5 um by 0.13 um)
     - 54.6 and 1.30
     - 3.46
     - 4.87 (6.02 at code 0)
   * - vbp's copy over the iref diode (four 1 um by 1 um units each)
     - 4 and 4
     - 2.76
     - 1.73
   * - vpd's copy xn2 (one unit) over the iref diode
     - 1 and 4
     - 4.36
     - 3.06
   * - Mp over xp0 (one 3 um by 0.3 um unit of Mp's 48)
     - 43.2 and 0.9
     - 2.35
     - 1.85

The supply current at code 15 spreads by 0.374 mA (4.78 %) about 7.82 mA. I2 carries 0.317 mA of it (6.25 %),
of which the replica's ratio is 4.87 % and the replica's reference current 2.83 %, and Mp carries 0.071 mA
(3.04 %). With gm/I of M2 at about 13 per volt (gm2 of 52 mS at 3.9 mA), the replica alone gives
13 x 3.46 mV = 4.5 %, close to what was measured, so the replica sets the spread.

A larger replica costs current, because it must run at M2's own current density J to track M2 over process.
With W_r = I_r / J the replica term is sigma = (gm/I) A_VT sqrt(J / (L I_r)), so sigma^2 I_r is fixed by M2, at
(4.87 %)^2 x 118.6 uA. A spread of 1.5 % would need I_r = 1.25 mA at code 15, 1.13 mA and 1.36 mW more, and
3 % needs 313 uA, 0.23 mW more. A wider replica at the same reference current only lowers J and raises gm/I: in
schematic runs of scratch copies with M2 and M2c drawn without mismatch (60 samples), the ratio spread 4.55 %
with two 5 um fingers, 3.32 % with four and 3.13 % with eight, all at 118 uA.

The power row over the samples asks P(15) + k sigma_P <= 10 mW, with k about 2 for the largest of 20 samples
and 3 for a design margin. With the replica at 313 uA and the iref mirrors at 1 %, sigma of I2 is about 3.2 %
(0.16 mA) and sigma_P about 0.2 mW, on a nominal P(15) of about 9.56 mW. k = 3 then needs P(15) <= 9.41 mW,
0.15 mW below that nominal.

Design point
------------

The tables below are written by ``make design-point`` from the oppoint bench at tt and code 8, on the core
over its leaves' schematics without wire loads. The node capacitance adds each MOS terminal's capacitance from
the operating point and, at rf_out, the 300 fF mixer. The divider, C3 and Cin are left out, and the extraction
adds 116 fF at x, 47 fF at y, 92 fF at a, 20 fF at g3 and 42 fF at rf_out of wiring (doc/layout.rst).

.. design point begins

Run: ``signoff sim signoff/rajah_hush.toml oppoint --corner tt --schematic``, the core over its leaves' schematics without wire loads.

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
     - 2.34
     - 26.6
     - 1.54
     - 11.4
     - 383
     - gm 27 mS at 2.5 mA
   * - Mp
     - 2.34
     - 12.7
     - 0.34
     - 5.4
     - 341
     - 2.5 mA
   * - M2
     - 3.94
     - 53.1
     - 4.32
     - 13.5
     - 122
     - gm 50 mS at 3.8 mA, gm/Id near 13
   * - M2c
     - 3.94
     - 39.8
     - 2.89
     - 10.1
     - 207
     - same current as M2
   * - M3
     - 0.45
     - 6.2
     - 0.40
     - 13.7
     - 365
     - gm 8.5 mS at 1.2 mA
   * - injector
     - 3.48
     - 16.2
     - 0.80
     - 4.7
     - 176
     - I2 - I3

.. list-table:: Capacitance at the named nodes, tt, code 8
   :header-rows: 1

   * - Node
     - C (fF)
     - Target of the plan
   * - x
     - 179
     - set by the S11 row
   * - y
     - 171
     - none given
   * - a (Ca)
     - 498
     - at most 600 fF
   * - g3 (Cg3)
     - 66
     - none given
   * - rf_out
     - 564
     - at most 480 fF with the mixer

.. design point ends

Design equations
----------------

The figures below are from the oppoint bench at tt and code 8 (table above) and from the schematic's cancel, trim
and power benches at tt (``signoff sim signoff/rajah_hush.toml cancel trim power --schematic --corner tt``). Node names follow the plan.

- Matching. RL = 1/(gds,Mi + gds,Mp) = 1/(1.54 mS + 0.34 mS) = 532 ohm. With Rf of about 480 ohm and gmi of
  26.6 mS, Zin = (Rf + RL)/(1 + gmi RL) = 67 ohm at low frequency, against 72 - 30j ohm at 0.3 GHz in the sparam
  deck. The gain A = (gmi - 1/Rf)(Rf || RL) is 6.2 at DC and 5.3 at 1 GHz in the circuit (trim bench term),
  where the pole at y has begun.
- Capacitance at x. x carries Mi's gate, Mi's Cgd under the gain, Cf2 under 1 - s and its own wiring, and
  Cin joins it to rf_in, which carries Cin's bottom plates. The large s that keeps NF down is what loads x.
  The budget at the band edge is given device by device below (Input at the band edge).
- Signal at a. s = (Cf2 - A Cf1)/(Cf1 + Cf2 + Ca) = (3.6 - 5.3 x 0.12)/(0.12 + 3.6 + 0.51) = 0.70 pF/pF, against
  0.660 measured at 1 GHz. s stays high on purpose. At the null the gain is af (k3 A + s gm2/gm3) vx, and
  s gm2/gm3 = 0.660 x 8.7 = 5.7 is larger than k3 A = 5.1, so the cancelling path carries more than half of the
  gain. M2's and the injector's noise is referred to the input through that sum, 10.8 here. With s near 0.11,
  as in section 4.3 of "A Study of Wideband Low-Noise Amplifier Circuits", the sum would fall towards
  k3 A = 5.1, which at the same gm3 raises their share of the output noise by up to (10.8/5.1)^2 = 4.5 times.
  The price of the large s is the capacitance at x (above).
- Null. Avc* = (Rs + Rf)(Cf1 + Cf2 + Ca)/(Rs (Cf1 + Cf2) + Rf Cf1) = 530 x 4.23 / (50 x 3.72 + 480 x 0.12) =
  9.2, and 9.08 in the circuit from a test current at y. With k3 = 0.96 the target k3 Avc* is 8.70 at code 8.
  gm2/gm3 in the circuit (gm2_eff 47.9 mS and gm3_eff 6.20 mS into a shorted rf_out) rises from 5.90 at code 0
  to 9.06 at code 15, and crosses the target at code 13.4. Mi's share of the output noise is least at code 13.4.
  Cf1 is one unit: Rf Cf1 = 58 fF kohm is small against Rs (Cf1 + Cf2) = 186, so Avc* follows Rf by
  d ln Avc*/d ln Rf = Rf/(Rs + Rf) - Rf Cf1/(Rs (Cf1 + Cf2) + Rf Cf1) = 0.91 - 0.24 = 0.67, and slow_lowr's 10 %
  lower Rf lowers the target by about 6 %, or 2.5 codes.
- Output pole. rf_out carries about 0.66 pF with the mixer against about 8 mS at 2.5 GHz on the extracted core
  (next section), so its pole sits near 2 GHz. The pole at y (171 fF of devices, 51 fF of wiring, Cf1 and C3 in
  series with Cg3) sits near 2 GHz as well.
- Noise at 1 GHz, tt, code 8 (cancel bench breakdown). The source gives about 46 % of the output noise, M2
  22 %, the injector 20 %, Rf 6 %, M3 4 % and Mi 0.2 %. M2's and the injector's current noise reach rf_out
  directly and are divided by the whole gain, so both fall as 1/(gm3 (k3 A + s r))^2 with r = gm2/gm3.
- Power. At code 15 the supply current at tt is 7.8 mA: Mi 2.3 mA, I2 5.0 mA and 0.4 mA of bias, replicas and
  the servo, 9.35 mW (power bench).

Capacitance at rf_out and d2
----------------------------

The figures below are from the extracted core at tt. The capacitances come from the operating point of each
device on the node (the kit model's terminal, overlap and junction capacitances, on the side that conducts as
drain or source), the isolbox from its model at rf_out's level (0.686 V), and the wiring from the extraction.
They were printed by copies of the oppoint and sparam benches' decks (``signoff sim signoff/rajah_hush.toml
oppoint --corner tt`` and ``sparam --corner tt``) changed by hand to codes 0 and 15, and these copies are not
part of the project.

.. list-table:: Capacitance on rf_out at tt (fF)
   :header-rows: 1

   * - Part
     - Code 0
     - Code 15
   * - mixer load
     - 300
     - 300
   * - injector drain (61 of it overlap to vbinj, 28 junction)
     - 93
     - 104
   * - M2c drain (88 of it overlap to vbc, 32 junction)
     - 121
     - 121
   * - isolbox, NWell to substrate
     - 27
     - 27
   * - M3's drain junction to its P-well
     - 11
     - 11
   * - wiring to vdd, vss and bias lines
     - 26
     - 26
   * - M3's gate-source and wiring, to g3
     - 39
     - 39
   * - wiring to d2
     - 10
     - 10
   * - sum of the parts
     - 627
     - 638
   * - from a test current at rf_out, 2.5 GHz
     - 658
     - 686

M3's source junction sits on its own bulk and loads nothing. The 31 and 48 fF that the list misses are the
transcapacitances of M3 and of the cascode, which the terminal capacitances do not hold.

.. list-table:: Capacitance on d2 at tt (fF)
   :header-rows: 1

   * - Part
     - Code 0
     - Code 15
   * - M2 drain, junction and intrinsic
     - 83
     - 86
   * - M2's gate-drain overlap, to a
     - 205
     - 206
   * - M2c source (90 of it overlap to vbc, 37 junction)
     - 152
     - 156
   * - wiring (40 to vss, 10 to rf_out, 3 to a)
     - 53
     - 53
   * - sum
     - 492
     - 501

At the band edge the output node is a single pole driven by the two paths. With I_sc the current that the
macro drives into a shorted rf_out per volt of source EMF, and G_out and C_out the admittance that a test
current sees at rf_out, both at 2.5 GHz:

  S21 = 2 \|I_sc\| / \|G_out + j w C_out\|

- Code 0: I_sc = 21.7 mA, G_out = 8.14 mS, C_out = 658 fF (w C_out = 10.3 mS), so S21 = 2 x 21.7 / 13.2 =
  3.29, or 10.35 dB, against 10.33 dB in the sparam run.
- Code 15: I_sc = 29.6 mA, G_out = 9.76 mS, C_out = 686 fF (10.8 mS), so S21 = 2 x 29.6 / 14.5 = 4.07, or
  12.18 dB, against 12.19 dB.
- With the sum of the parts (627 and 638 fF) in place of C_out the equation reads 10.60 and 12.51 dB, 0.27 and
  0.32 dB high, which is the capacitance that the list misses.
- G_out is more than gm3 + gds3 + gds of the injector (6.8 and 7.7 mS at the operating point), because at
  2.5 GHz d2 follows rf_out by 0.13 and the cascode returns part of the current.
- At code 0, 100 fF less on rf_out gives \|8.14 + j 8.8\| = 12.0 mS in place of 13.2, or +0.8 dB. S21 at code 0
  is 9.64 dB at slow_lowr, so 10 dB there needs about 45 fF less at the same slope.
- I_sc rises with the code through gm2 (38.4 mS at code 0, 62.9 mS at code 15), which is why code 0 sets the
  band edge.

Input at the band edge
----------------------

S11 is worst at 2.5 GHz and code 15 at every corner. The figures below are from the extracted core at tt,
``signoff sim signoff/rajah_hush.toml budget --corner tt``, which takes each device's capacitance from the
operating point at codes 0 and 15, the wiring from the extracted netlist, and A = vy/vx and s = va/vx from an AC
run at 2.5 GHz under the 50 ohm source. Mi's and Mp's capacitances do not move with the code.

.. list-table:: Capacitance at x, rf_in and y, tt, codes 0 and 15
   :header-rows: 1

   * - Node
     - Part
     - C (fF)
   * - x
     - Mi's gate to source and bulk (intrinsic and overlap)
     - 108.2
   * - x
     - Mi's gate to drain (overlap 72.1, intrinsic 0.2, x-y wiring 2.0)
     - 74.3
   * - x
     - Cf2 to a, with 33.6 fF of x-a wiring
     - 3641
   * - x
     - wiring to vss and the quiet nets
     - 46.9
   * - x
     - Cin to rf_in, with 33.7 fF of wiring
     - 29,480
   * - rf_in
     - Cin's bottom plates and wiring to the substrate
     - 165.2
   * - y
     - Mi's drain
     - 100.0
   * - y
     - Mp's drain
     - 75.8
   * - y
     - Cf1 to a
     - 120.2
   * - y
     - C3 to g3
     - 1503
   * - y
     - wiring, besides x and a
     - 43.7

With Cgs and Cgd the two rows of Mi's gate, Cw the wiring and Cpad the load on rf_in, the admittance at x and at
rf_in is

- Yx = jw Cgs + jw Cw + (1 - A)(1/Rf + jw Cgd) + jw Cf2 (1 - s)
- Yin = jw Cpad + 1/(1/(jw Cin) + 1/Yx), and S11 = (1 - 50 Yin)/(1 + 50 Yin).

Rf is the kit's rppd with its heads, 466.6 ohm at tt. The bench prints each term.

.. list-table:: Terms of the input admittance at 2.5 GHz, tt, G + jB in mS
   :header-rows: 1

   * - Term
     - Code 0
     - Code 15
   * - A
     - 3.39 at 116.8 deg
     - 3.44 at 118.2 deg
   * - s
     - 0.770 at 8.6 deg
     - 0.754 at 8.7 deg
   * - Mi's gate, jw Cgs
     - j1.70
     - j1.70
   * - wiring, jw Cw
     - j0.74
     - j0.74
   * - Miller, jw Cgd (1 - A)
     - 3.54 + j2.95
     - 3.54 + j3.07
   * - Rf, (1 - A)/Rf
     - 5.42 - j6.49
     - 5.63 - j6.49
   * - divider, jw Cf2 (1 - s)
     - 6.57 + j13.64
     - 6.56 + j14.56
   * - Yin from the equation
     - 14.71 + j15.28
     - 14.82 + j16.27
   * - Yin of the run
     - 14.72 + j15.28
     - 14.83 + j16.27
   * - S11, equation and run (dB)
     - -7.40 and -7.41
     - -7.05 and -7.05

The equation agrees with the run within 0.01 dB. Three things set it:

- The pole at y. At low frequency A is -6.2 and Rf alone gives (1 + 6.2)/Rf = 15 mS at x. At 2.5 GHz the pole
  at y has brought A down to 3.4 and turned it 63 degrees past the inversion, so 1 - A = 2.53 - j3.03. Rf's
  conductance falls to 5.4 mS, and the Miller and divider terms make up most of the input's real part of
  14.7 mS. The lagging part makes Rf look like an inductance of -6.5 mS, which cancels 410 fF.
- Mi's Miller term. The same lift makes Cgd look like 2.5 Cgd (185 fF) and adds 3.5 mS of conductance.
- The divider seen through Cf2. With s = 0.770 at 8.6 degrees, 1 - s = 0.239 - j0.115, so Cf2 draws 13.6 mS
  (870 fF) and 6.6 mS of conductance. This is nearly all of x's net susceptance. At code 15 M2's gate is larger,
  s falls to 0.754 and the divider draws 0.93 mS (59 fF) more, which is why code 15 is the worst code.

At slow (``--corner slow``) B is the same within 0.01 mS, but Mi's gm is lower, A falls to 3.10 and G falls to
13.7 mS, so S11 is -6.62 dB at code 15 (equation and run). The miss at slow lies in the real part as much as
in the capacitance. At slow_lowr S11 is -7.01 dB at code 15.

Rows still missed
-----------------

The figures here are from ``signoff run signoff/rajah_hush.toml`` on the extracted core of this tree (the run
that the README's table names). The two budgets above were taken before the input's and the trim range's
changes of the same pass were merged, and they still describe the terms. Every lever of this pass, with its
extracted figures, is listed in doc/notes.rst and summed up in the table below.

- S21 at 2.5 GHz, code 0, slow_lowr: 9.95 dB against 10 dB, 9.98 dB at the crossing slow_fast_passives,
  and a miss at code 0 on the typical die at 1.14 V and 85 C. The bound is S21 = 2 \|I_sc\| / \|G_out + j w
  C_out\| with C_out near 660 fF, of which 300 fF is the mixer and about 240 fF are the drains of the injector
  and M2c, both sized by the current that they carry. At 0.8 dB per 100 fF the row needs about 5 fF less on
  rf_out, or 0.5 % more of I_sc at code 0. More I_sc at code 0 takes trim_span below 1.5 at slow_cold (1.507
  now), and more capacitance out of the drains needs shorter devices, which put xg2 or M2 in triode.
- S11 at 2.5 GHz, code 15, slow: -6.61 dB against -7 dB, and slow_lowr -6.99 dB; it misses as well at 85 C on
  the fast die at both ends of the supply (the crossings), on the typical die at both ends of the supply and
  on the slow die at 1.26 V. The bound is the input admittance above. At slow the susceptance is that of tt,
  while the real part falls from 14.8 to 13.7 mS with Mi's gm, so the row wants either Mi's gm (current, and
  so power) or about 95 fF less at a (0.41 dB of S11 per 100 fF on a scratch copy). M2's gate is most of a,
  and a smaller M2 lowers gm2 and so S21 at code 0 and NF.
- NF at 1 GHz at the picked code, slow_lowr: 4.09 dB against 4.0 dB, and on the hot dies at the crossings
  fast_hot_high (4.21 dB), fast_hot_low (4.24 dB) and slow_fast_passives (4.16 dB), and on the typical die at
  85 C at both ends of the supply. M2's and the injector's noise, about half of the output noise, falls as
  1/(gm3 (k3 A + s r))^2. The levers that close S21 and S11 at this corner (a shorter injector, a shorter Rf)
  each cost 0.04 to 0.05 dB of NF, and the power that would raise gm3 is held by power_mismatch.
- Power at code 15 over the mismatch samples at tt: 8.91 to 10.22 mW (mean 9.46 mW, sigma 0.37 mW), two
  samples of 20 over 10 mW. Over 600 seeds of the same operating point (a scratch deck, doc/notes.rst) the
  mean is 9.34 mW, the sigma 0.32 mW and 11 dies lie over 10 mW. The spread is M2's ratio to its two-finger replica (Matching of the references). With
  sigma squared times the replica's current held by its area, 3 % needs 313 uA in the replica.
- Headroom: xpc is 143 mV in triode at slow and slow_lowr. Its margin is VDD - Vgs(xnc) - Vds(xnt) -
  Vdsat(xpc), and Vds(xnt), d2's level, rises from 0.22 V at slow_cold to 0.34 V at slow while M2's Vdsat
  rises from 0.125 to 0.155 V. A reference for d2 that follows M2's Vdsat over temperature is a change of
  topology and was not made in this pass.

.. list-table:: Levers of this pass, extracted core, S21 at code 0 and S11 worst in dB, NF at 1 GHz at the picked code
   :header-rows: 1

   * - Lever
     - S21, tt / slow_lowr
     - S11, tt / slow_lowr
     - NF, tt / slow_lowr
     - Kept
   * - none (first extracted core)
     - 9.64 / 8.92
     - -6.60 / -6.55
     - 3.51 / 4.13
     -
   * - injector 26 fingers, xg2 two fingers, M3's isolbox NWell on out
     - 10.33 / 9.64
     - -6.57 / -6.54
     - 3.43 / 4.06
     - yes
   * - Cin four plates, divider's bottom plates on a (alone)
     - 9.78 / 9.06
     - -7.05 / -7.01
     - 3.51 / 4.14
     - yes
   * - both merged
     - 10.46 / 9.77
     - -7.02 / -6.99
     - 3.44 / 4.07
     - yes
   * - code 0 at 64 uA, DAC step at 0.93 (this tree)
     - 10.64 / 9.96
     - -7.02 / -6.99
     - 3.44 / 4.07
     - yes
   * - whole range one step up
     - 10.64 / 9.96
     - -7.00 / -6.97
     - not run
     - no, 0.2 mW and S11
   * - M2c 24 fingers
     - 10.64 / 9.93 (on the first lever)
     - 0.13 to 0.15 worse
     - not run
     - no, M2 7.7 mV in triode at slow_cold
   * - injector at 0.2 um
     - 10.52 / 9.84 (on the first lever)
     - not run
     - +0.05
     - no, xg2 in triode at slow, drawn variant breaks m2_e
   * - M3 and its replica with bulk on vss, no isolbox
     - 10.28 / 9.56 (on the first lever)
     - not run
     - not run
     - no
   * - Rf 3.24 um
     - not run
     - -7.12 / -7.07 (slow -6.68)
     - 3.55 / 4.18
     - no, NF

Sizing notes
------------

The leaf cells are written as SPICE sources in leaves/, one block a file, with a short label above each group
of devices. ``make schematics`` types out the xschem schematic and symbol of each cell from its source
(scripts/draw_schematics.py), and a test checks that xschem's netlist of each schematic equals its source.

- Mi is 0.13 um long, 150 um wide, at 2.3 mA. Its gm of 26.6 mS brings the real part of Zin down to 72 ohm at
  0.3 GHz.
- Cf1 is one unit (120 fF), which takes load off y, and Cf2 is 30 units (3.6 pF). Every unit has its bottom
  plate on a, so that the plates' load on the substrate sits on a, where it costs about 70 % of what it costs
  on x.
- Cin is four plates of 7.4 pF (29.5 pF). Its bottom plates on rf_in carry 163 fF to the substrate, and six
  plates carried 240 fF.
- M3 is 57.5 um wide at 0.43 mA, so that it runs at gm/Id 14 and its Vgs leaves rf_out high enough for M2 and
  M2c at 1.14 V. It sits in an isolbox with its bulk on rf_out, drawn 15.53 um by 7.59 um. The box's NWell is on
  rf_out as well, which shorts the P-well junction and leaves rf_out only the NWell's junction to the substrate
  (27 fF at tt, against 72 fF for the P-well junction with the NWell on vdd).
- The injector has 26 fingers of 6.6 um at 0.3 um and its diode xinjr is 4.4 um, the same ratio of 39. Its
  drain puts 93 to 104 fF on rf_out, where 39 fingers put 145 fF.
- M2c is 180 um, narrower than M2, to take capacitance off rf_out.
- The sizes of Mi, Mp, Rf, Cin, the divider, M2c, M3, the injector, C3, the code-0 reference, the DAC step and
  the triode device were tuned around this point by scripts/tune.py, a local random search with a fixed seed and
  a fixed number of trials that runs the sparam, power and cancel benches at the five corners and scores the
  missed margins (S21, S11, NF at the least-share code, headroom, the typical null inside the range, I3's spread,
  power). The last pass ran 25 trials with seed 6 from a point set by hand (doc/notes.rst). xn3, which sets I3, was
  set afterwards among three widths once the servo held I3 at the replica's value (Bias and trim).

Trim procedure
--------------

hush/trim.py picks the trim code from what a tester measures at each of the 16 codes: the gain at 1 GHz into
the mixer load and the supply current. M2's current at code 0 is the supply current at code 0 less the rest of
the macro's current, a design constant, and each code adds a share beta of the supply-current step. gm2/gm3 is
its code-0 value times (I2/I2(0))^n. The output factor af falls as I2 rises, because the injector's and the
cascode's conductances at rf_out grow with it, and the procedure carries that as af(code)/af(0) = 1 - kappa
(I2(code) - I2(0)). The linear gain is divided by this term, and a least-squares line G = Gy + Ga gm2/gm3
through it gives the gain level Gy and the slope Ga gm2/gm3(0).

The gain level carries the matching stage's gain, Gy = gamma A with gamma = af0 \|vx/vs\| k3, so the procedure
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
a least-squares line, against I2, through the linear gain over 1 + rho gm2/gm3. af itself falls by 9.4 % from
code 0 to code 15 at tt (kappa 0.037 /mA alone), and the gain over 1 + rho gm2/gm3 gives kappa = 0.041 /mA.
Both n and kappa are larger than before the trim step was fed forward, because I3 no longer rises with the
code and gm3 no longer makes up part of the fall.

The terms move over process as follows (``signoff sim signoff/rajah_hush.toml trim --corner CORNER --samples 0``
at each corner, schematic, with the trim step fed forward). The trim bench prints each one at every corner.

.. list-table:: Design terms of the procedure over the corners, change against tt
   :header-rows: 1

   * - Term
     - tt
     - slow
     - fast
     - slow_cold
     - slow_lowr
   * - gamma
     - 0.722
     - +4.1 %
     - -4.7 %
     - +5.8 %
     - +2.5 %
   * - A
     - 5.22
     - -5.4 %
     - +7.4 %
     - +11.7 %
     - -13.7 %
   * - s
     - 0.668
     - +4.6 %
     - -6.0 %
     - +0.3 %
     - +5.5 %
   * - rho
     - 0.131
     - +10.3 %
     - -12.2 %
     - -10.4 %
     - +21.8 %
   * - Cf1/(Cf1 + Cf2 + Ca)
     - 0.0296
     - +1.7 %
     - -2.1 %
     - +0.5 %
     - +1.7 %
   * - kappa (1/mA)
     - 0.0413
     - -1.5 %
     - +3.1 %
     - -7.2 %
     - -2.4 %
   * - I2(0) (mA)
     - 2.51
     - -5.8 %
     - +5.8 %
     - -8.9 %
     - -5.8 %
   * - rest of the supply at code 0 (mA)
     - 2.67
     - -5.4 %
     - +5.9 %
     - -7.1 %
     - -5.4 %
   * - n
     - 0.683
     - -1.4 %
     - -6.0 %
     - -13.2 %
     - -1.4 %

The trim bench on the schematic, with the constants from its tt run, gives the following (same run).

.. list-table:: Trim procedure against the circuit
   :header-rows: 1

   * - Corner
     - Picked code (unclamped)
     - Code of least Mi share
     - Distance (codes)
     - NF at the picked code (dB)
     - Excess over the best code (dB)
     - A read from Gy
   * - tt
     - 14 (14.1)
     - 15.0
     - -1.0
     - 3.44
     - 0.01
     - 5.22
   * - slow
     - 15 (15.1)
     - 15.0
     - 0.0
     - 3.78
     - 0.00
     - 5.38
   * - fast
     - 15 (18.4)
     - 11.7
     - 3.3
     - 3.02
     - 0.00
     - 5.51
   * - slow_cold
     - 15 (19.3)
     - 15.0
     - 0.0
     - 2.63
     - 0.00
     - 6.86
   * - slow_lowr
     - 15 (16.4)
     - 15.0
     - 0.0
     - 4.04
     - 0.00
     - 4.84

The null sits at the top of the range at tt and slow_lowr and leaves it at slow and slow_cold, so the
procedure's pick and the least Mi share meet at code 15 at the three slow corners, and at tt the pick lies one
code below. At fast the pick lands 3.3 codes above the least share, because A reads high where n is 6 % below
its typical value, but NF is least at code 14 or 15 at every corner, so the excess over the best code stays
at 0.01 dB or less. At slow_lowr NF at the best code is itself 4.04 dB, over the specification's 4.0 dB.

In the 20 mismatch samples at tt (``signoff sim signoff/rajah_hush.toml trim --corner tt``) the procedure picks
codes 12 to 15 (mean 14.0), 2.0 codes below to 5.3 codes above the least Mi share (standard deviation 1.7), and
14 samples land within one code of it, 17 within two. NF at the picked code runs from 3.25 to 3.73 dB and its
excess over the best code from 0 to 0.03 dB.

On an earlier set of sizes (before the last pass of the search), where the null sat near code 4, reading A from
the gain level brought slow and slow_lowr from 6.6 and 4.0 codes off the least share to within 2 codes, and the
standard deviation of the pick under mismatch from 4.9 to 1.5 codes, against a fixed rho and a fixed I2(0).

In tests/test_trim.py, with the null at code 7.3, I2(0) 20 % off moves the unclamped code by 3.5 to 3.7 codes, n
off by 0.1 by 3 to 4 codes, kappa off by 10 % by about 1 code, and gamma off by 2 % by 1 code. A gain level 15 %
high with the slope unchanged reads as A 15 % high and moves the pick down by 1.9 codes.

Model
-----

model/rajah_hush.va is a small-signal two-port between rf_in, rf_out and ground, compiled by OpenVAF and
loaded by ngspice. The trim code is an integer parameter, and the other parameters come from block
simulations of the extracted core at the run's corner (model bench). The model has no operating point of its
own and no supply, so it serves gain, match and noise against the code, never linearity or power.

- DAC. I2(code) = I2(0) + b0 step0 + b1 step1 + b2 step2 + b3 step3, with b3 to b0 the bits of the code. One
  step a bit lets a missing or extra unit show in the model.
- Matching stage. rf_in carries Cpad and reaches x through Cin. x carries Cx, Rf with Cfb beside it (Mi's Cgd)
  joins x to y, and y carries gmi v(x), RL and Cy. This gives Zin = (Rf + RL)/(1 + gmi RL) at low frequency,
  A = (gmi - 1/Rf)(Rf || RL), and the pole at y.
- Divider. Cf2 joins x to a, Cf1 joins a to y, and Ca = Ca(0) + dCa/dI2 (I2 - I2(0)) loads a, so that
  s = (Cf2 - A Cf1)/(Cf1 + Cf2 + Ca). M2's gate capacitance grows with I2, and s falls from 0.672 at code 0
  to 0.658 at code 15 at tt.
- Cancelling stage. v(g3) = k3 v(y) + kout v(rf_out). M2 draws gm2 v(a)/(1 + j w tau2) from rf_out, with
  gm2 = gm2(0) (I2/I2(0))^n, and M3 drives gm3 v(g3) into it. rf_out carries go + j w co besides the mixer's
  300 fF, so af = gm3/go at low frequency and the output pole sits at go/(co + 300 fF). gm3 and go are
  straight lines in I2.
- Noise. Five white current sources feed rf_out, each fitted to the output noise of its devices at 1 GHz. Mi
  with Mp gives noise_mi (gm2/gm3 - target)^2 + floor, with target = k3 Avc*, so that its residual grows with
  the distance of the ratio from the null. Rf, M2 with M2c, the injector and M3 are straight lines in I2. The
  injector term also carries the bias, the servo and every other device, as the rest of the total after the
  source and the named terms. The source resistor of the testbench brings its own noise through the model.

The fit (hush/model.py) is linear throughout.

.. list-table:: Block simulations and the parameters they give
   :header-rows: 1

   * - Simulation of the core, 0.3 to 2.5 GHz in 0.1 GHz steps at every code
     - Parameters
   * - Operating point: I2 and gm of M2's fingers, Rf, Cf1 and Cf2
     - I2(0) and the bit steps (least squares over the codes), rf, cf1, cf2, gm2_step_min
   * - Node voltages under the 50 ohm source and under 1 A drawn from y
     - cpad, cin, cx, cfb, gmi, rl, cy from Kirchhoff's law at rf_in, x and y in both runs
   * - Node voltages under the source at 1 GHz
     - Ca at each code from s and A, k3 and kout
   * - Test voltage at a, then at g3, rf_out shorted
     - gm2 and tau2 at each code, then gm2(0) and n; gm3; go and co from rf_out's admittance under the source
   * - Test current at y at 1 GHz
     - target = v(g3)/v(a) = k3 Avc*
   * - .noise at 1 GHz with the breakdown by terminals
     - the five noise terms, through the model's own impedance at rf_out

The source run alone drives y nearly as -A v(x), so it cannot tell gmi from 1/RL. The test current at y
separates them. Ca is read from s at 1 GHz rather than from Kirchhoff's law at a over the band, which misses s
by 3 % and S21 by 0.5 dB (doc/notes.rst).

.. list-table:: Parameters at tt, from ``signoff sim signoff/rajah_hush.toml model --corner tt`` (extracted core)
   :header-rows: 1

   * - Parameter
     - Value
     - Parameter
     - Value
   * - I2(0)
     - 2.513 mA
     - steps of bits 0 to 3
     - 0.169, 0.336, 0.673, 1.346 mA
   * - Cpad
     - 245 fF
     - Cin
     - 44.2 pF
   * - Cx
     - 198 fF
     - Cfb
     - 77 fF
   * - Rf
     - 467 ohm
     - gmi
     - 26.9 mS
   * - RL
     - 479 ohm
     - Cy
     - 211 fF
   * - Cf1, Cf2
     - 120 fF, 3.61 pF
     - Ca(0), dCa/dI2
     - 902 fF, 37 fF/mA
   * - gm2(0)
     - 35.2 mS
     - n
     - 0.691
   * - tau2
     - 16.0 ps
     - k3, kout
     - 0.958, 0.015
   * - gm3(0), dgm3/dI2
     - 5.81 mS, 0.162 mS/mA
     - go(0), dgo/dI2
     - 7.48 mS, 0.601 mS/mA
   * - co
     - 460 fF
     - target (k3 Avc*)
     - 8.75

.. list-table:: Model against the extracted core, model bench at each corner
   :header-rows: 1

   * - Corner
     - S21 at 1 GHz, largest difference over the codes (dB)
     - S11, 0.3 to 2.5 GHz (dB)
     - NF at 1 GHz (dB)
     - Least gm2 step over the mean step
   * - tt
     - 0.26
     - 1.42
     - 0.13
     - 0.88
   * - slow
     - 0.28
     - 1.37
     - 0.14
     - 0.88
   * - fast
     - 0.27
     - 1.46
     - 0.12
     - 0.86
   * - slow_cold
     - 0.29
     - 1.39
     - 0.12
     - 0.82
   * - slow_lowr
     - 0.26
     - 1.42
     - 0.14
     - 0.88

S21 at 1 GHz is the specification's figure for the model (model_s21, at most 0.5 dB). The model reads it 0.19 to
0.29 dB high at every code and corner (0.20 to 0.26 dB at tt). Most of that comes from x, where the model's
input impedance at 1 GHz is 56.4 - 31.5j ohm against the core's 52.8 - 29.3j at tt and code 8. The model's S11
is worst at the top of the band, where its x is more capacitive than the core's. Its NF at 1 GHz reads 0.09 to
0.15 dB low, because the output noise of each term is fitted in volts while the model's gain, and so the
source's share, is high. The least step of gm2 comes from the core's operating point (dac_step, at least 0.5).
With xu3_8 tied off (fault dac_unit) it is 0.002 at tt, since codes 7 and 8 then both switch seven units into
M2's reference.

Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are from the
schematic at the typical corner (tt) unless a corner is named. Runs are ``signoff sim signoff/rajah_hush.toml
BENCH --corner tt`` on the tree of the day, or the scratch decks named in the entry.

Source resistor at the wrong temperature
----------------------------------------

The first noise decks gave the source resistor ``temp=16.85``. A one-resistor deck showed that ngspice 45 then
computes its noise at about 317 K, not 290 K, so every NF read about 0.4 dB low. ``dtemp`` set to
16.85 C less the circuit temperature gives exactly 4kT(290 K)R at 27, 85 and -40 C, and the command benches now
write it from the corner's temperature.

Cascode bias too low
--------------------

With vbc taken from a diode at M2's density and 5.2 kohm above it, vbc was 0.61 V and d2 sat at 0.09 V. M2 was
in triode, and gm2 stopped rising with the code (43 mS at codes 8 to 15). Rc is now 16.6 kohm (rppd, 0.5 um by
32 um), which puts vbc at 0.85 V and d2 at 0.27 to 0.30 V over the codes.

Bias noise reaching the injector
--------------------------------

Without bypass capacitors the injector's reference diode gave 16 % of the output noise at 1 GHz, and Mp's
reference another 2.5 %. Both reference lines now carry 3.75 pF to vdd, which removes them from the breakdown.

M3's current followed the code
------------------------------

I3 is the difference of I2 and the injector's current. With an uncascoded copy of the replica pulling the
injector reference, and a 0.3 um injector, I3 fell to 0.5 mA and rose 68 % from code 0 to 15, because the copy
and the injector diode sat at other drain voltages than M2 and the injector. The copy is now cascoded like M2,
and the injector and its diode are 0.5 um long and wide enough to keep vbinj above 0.38 V. I3 now moves
15 % over the codes at tt and 25 % at slow in the first cut, which failed the own row i3_flat at slow and
slow_lowr. The second cut's wider injector brings this to 5 % at tt and 16 % at slow.

Predicted code off by more than a code
--------------------------------------

With a DAC step of 0.13 mA of I2 the formula put the null at code 8.4 while Mi's share was least at code 10
(cancel_typical 1.6 codes). Two effects of about 6 % pull in opposite directions and the formula has neither:
the in-circuit Avc* at 1 GHz, from a test current at y, is 6.8 against 7.26 from the formula, and about 6 % of
M2's current stays in M2's own gds instead of passing the cascode. Adding only the second effect moved the
prediction to code 13. The DAC step is now 0.17 mA (three reference units instead of four), which widens the
span of gm2/gm3 to 1.41 and brings the error to 0.42 codes. A narrower M2c (210 um) moved the null to code 11
while the prediction stayed at 7.8, so the prediction holds only for the cascode that it was checked with.
In the second cut the error was 0.06 codes at tt, but at slow the prediction (14.2) lies three codes above
the least share (11.1); cancel_typical is held at tt only.

Adding 5 fF to the wire load at x then moved the least share from code 8 to code 9 while the prediction
stayed at 7.94, and cancel_typical read 1.06 codes. Mi's share was 0.0850 % at code 8 and 0.0848 % at
code 9, so the integer minimum had flipped between two equal codes. The cancel bench now takes the least
share between codes, at the vertex of the parabola through the least code and its neighbours
(hush.cancellation.least_code, with its own tests), which puts it at 8.52 and the error at 0.58 codes.

The formula's two errors cancelled only by chance, so the cancel bench now measures the cancelling path in
the circuit as well. At 1 GHz and at every code it drives a and then g3 with a test voltage through 1 mF,
holding the other at AC ground, and reads the current into rf_out shorted to ground through 1 mF. The
capacitors sit at 1e-21 F in the noise and source runs, so the operating point and the noise are those of the
normal circuit. At code 8 gm2_eff is 49.7 mS against M2's 55.1 mS, gm3_eff equals gm3 (6.96 mS), and
Avc* from the test current at y is 7.48 against 8.14 from the formula. The null in these terms lies where
gm2_eff/gm3_eff equals k3 Avc*, at code 8.73. That is 0.21 codes from the least share, and the formula gives
7.94. cancel_typical now reads the in-circuit prediction. At the other four corners it lies 0.02 codes (fast)
to 2.3 codes (slow) from the least share, where the formula was 1.4 to 3.1 codes off. s = v(a)/v(x) is 0.70
at code 8 at tt, and 0.65 to 0.74 at the corners.

MIM capacitor above the kit's size
----------------------------------

Cin was drawn as four 76 um squares (8.7 pF each). The kit's cmim PCell allows at most 8 pF, so Cin is five
70 um squares (7.4 pF each, 36.8 pF in all).

Noise figure above the limit
----------------------------

In the first cut NF at 1 GHz was 4.03 to 4.17 dB at tt over the codes, above the specification's 4.0 dB,
and 4.5 to 6.4 dB over the band at the corners. At code 8 the breakdown was the source 39 %, M2 28 %, the
injector 20 %, M3 6 % and Rf 4 %. M2's and the injector's share scale as 1/(gm3 (r s + k3 A))^2, where
r = gm2/gm3. An Rf of 800 ohm lowered NF by 0.3 dB but moved the null to code 14 and cost 0.3 dB of S11.
The second cut (below) brings NF at 1 GHz to 3.4 to 3.7 dB at tt, but the best code still gives 4.3 dB at
slow_lowr and NF over the band stays above 4 dB at every corner.

S21 and S11 at 2.5 GHz
----------------------

In the first cut S21 fell from 15 dB at 0.3 GHz to 7.6 dB at 2.5 GHz at tt (6.8 dB at slow), and S11 reached
-6.8 dB at 2.5 GHz. Two poles sat near 1.5 to 2 GHz: node y (about 0.6 pF against some 180 ohm) and rf_out
(757 fF with the mixer, against gm3 of 7.8 mS). Halving M2c cut the out capacitance and gained 0.9 dB of
S21, but moved the null (above). In the second cut S21 at 2.5 GHz is 9.6 dB at tt and 8.9 dB at slow and
slow_lowr, and S11 is -6.2 to -7.0 dB, so both rows stay pending.

Second cut from a local search
------------------------------

Hand changes to one size at a time each moved the null out of reach of the prediction. We therefore ran a
local random search (scratch scripts, not part of the project) over ten sizes: the number of Cf1 and Cf2
units, the widths of M3, M2c, Mi, the injector (with its diode), the fixed current and the code-0 reference,
Mp's unit count and Rf's length. Each trial ran the sparam, cancel and power benches at tt and the power bench
at slow, and the search raised the worst of the normalised margins of S21, S11, NF, the code-15 power, the
distance of the predicted code from the range ends, the prediction error and the slow headroom. About 250
trials ran in two passes. The chosen point has Cf2 of 40 units, M2c of 240 um, Mi of 110 um, Rf of
3.34 um and a 277 um injector. Against the first cut, at tt: S21 at 2.5 GHz 7.6 to 9.6 dB, NF at 1 GHz at
code 8 4.09 to 3.49 dB, cancel_typical 0.42 to 0.06 codes (0.58 once the fit between codes and the larger wire load at x
were in), I3 spread 15 % to 5 %, the code-15 power
9.2 to 9.0 mW, and the headroom at slow -38 to +26 mV. M2's margin at slow_lowr became -12 mV, because vbc
takes its step from an rppd resistor that is 10 % low there.

A third pass of about 140 trials started from the chosen point, added C3's size, and also weighed S21 and S11
at slow and the headroom at slow_lowr. Its best point reached S21 of 10.0 dB at tt and 9.3 dB at slow, S11 of
-6.3 dB at slow and NF of 3.1 dB at tt, but gave up trim span (1.40), I3's spread (12 %) and headroom at
slow_lowr (-16 mV). It met no row that the chosen point misses, so it was not taken. With the hand change of
M2c and the two passes, S21 and S11 have had three recorded attempts in this architecture at 9 mW; the best
figures are those of the chosen point in the pending list.

Crossings of the ranges
-----------------------

``make crossings`` ran every bench of the second cut (with the final wire loads) on the schematic at three
more corners: ff at 1.14 V and 85 C with bcs passives (fast_hot_low), ss at 1.14 V and 85 C with bcs passives (slow_fast_passives), and ff
at 1.26 V and -40 C with wcs passives (fast_slow_passives). No bench failed to run. The figures follow the
five locked corners: S21 at 2.5 GHz 9.1, 9.0 and 10.0 dB, S11 -6.2, -6.2 and -6.7 dB, best NF at 1 GHz 4.1,
4.3 and 2.7 dB, IIP3 -2.9, -2.7 and 0.0 dBm, K at least 4.4, and the predicted code inside the range.
M2's headroom is -12 mV at slow_fast_passives, as at slow_lowr, and the power-down current reaches 0.9 uA
at fast_hot_low. No new row was needed, because each miss is the same as one already pending.

Cascode headroom at slow
------------------------

In the first cut, at slow and slow_cold (1.14 V, ss), rf_out fell to about 0.36 V at code 15 and M2c left
saturation (Vds - Vdsat of -38 mV and -27 mV). The cascode bias tracks M2's Vgs but not M3's, which sets
rf_out. The second cut holds 26 and 23 mV there, and misses at slow_lowr instead (M2, -12 mV).

Two scratch attempts on that miss did not land. A 5 % longer Rc (33.5 um) raised M2's margin at slow_lowr
only to -2 mV and cut M2c's at slow to 14 mV. A bare NMOS diode in place of Rc and its diode (0.3 um to
0.8 um wide, 0.13 um to 1 um long) tracked the corners worse: at best M2 kept -3 to +5 mV at
the slow corners and went negative at tt and fast, and the longer diode left M2c at -30 mV at slow. The row
stays pending.


Redesign of the band edge, the bias and the trim
================================================

The entries below record the passes of the redesign that followed the review of the first circuit. Each pass
ran the sparam, power and cancel benches at the five corners on the schematic with ``signoff sim
signoff/rajah_hush.toml sparam power cancel --samples 0`` on the tree of the day. Rows give tt, slow, fast,
slow_cold and slow_lowr in that order. "Predicted code" is the unclamped crossing of the in-circuit
gm2/gm3 with k3 Avc*, and a code above 15 means that the null has left the trim range.

Pass 1: isolated M3 and a tracking cascode bias
-----------------------------------------------

M3 went into the kit's isolbox with its bulk on rf_out, and vbc came from a diode at M2c's density over an
NMOS in triode, in place of the rppd step. At the first cut's sizes with M3 widened to 60 um, rf_out rose by 50
to 80 mV and the headroom at code 15 was 65, 79, 27, 10 and 79 mV. slow and slow_lowr now agree to 0.1 mV,
because no resistor sets vbc. The triode device's length sets d2. At 0.5 um M2 was 80 mV out of saturation at
tt, at 1.5 um it was 10 to 21 mV out at fast and slow_cold, and at 3 um M2c lost 47 mV at slow. 2.5 um balances
the two. S21 was 9.42, 8.75, 10.12, 9.67 and 8.70 dB and S11 -6.43 to -6.01 dB, and the wider M3 put the null far
above the range (predicted codes 36, 174, 24, 34 and 123), because gm3 rose by half at the same current.

Pass 2: I3 set by a servo, Mi at 0.13 um, one Cf1 unit
-------------------------------------------------------

I3 was a small difference of two large currents, so a replica of M3 now sets it. The replica (one finger, in
its own isolbox, gate and drain on vdd) carries a fixed share of iref, and an OTA compares rf_out with the
replica's source and moves the injector until they agree. With Mi at 0.13 um (140 um, 2.2 mA), Mp of 44 units,
one Cf1 unit, M2c of 160 um and I3 of 0.6 mA, the RF rows came close together: S21 11.28, 10.72, 11.81, 11.69
and 10.55 dB, S11 -7.17, -6.81, -7.58, -7.18 and -7.21 dB and the best NF at 1 GHz 2.94, 3.39, 2.50, 2.41 and
3.59 dB, at 9.12 mW. The null left the range at every corner (predicted codes 28, 39, 24, 40 and 27), because
gm2/gm3 reached only 7.6 at code 15 against k3 Avc* of 9.1.

Pass 3: sizing search around the servo
--------------------------------------

scripts/tune.py (fixed seeds, a fixed number of trials, three trials at a time) ran about 120 trials in four
passes over 13 to 14 sizes, first against S21 of 10.7 dB and S11 of -7.7 dB with a span of 1.5 at every corner,
which no trial came near (best score -19, with S11 stuck between -6.7 and -7.2 dB), and last against the
specification's limits with a margin and the typical null inside the range (best score -0.80 in 25 trials with
seed 6). The last pass chose six Cin plates, Mp of 48 units, 30 Cf2 units, M2c of 180 um and a 257 um injector.
With the drawn isolbox sizes and the servo's final second stage, the schematic run of ``signoff run
signoff/rajah_hush.toml`` gives:

- S21 10.18, 9.70, 10.64, 10.82 and 9.54 dB, S11 -7.37, -6.95, -7.85, -7.37 and -7.38 dB;
- NF at the picked code 3.49, 3.80, 3.09, 2.67 and 4.04 dB, with the excess over the best code at most 0.03 dB;
- the null (in-circuit prediction) at codes 13.2, 21.5, 9.0, 25.0 and 14.3, least Mi share at 13.4 at tt
  (cancel_typical 0.14 codes);
- 9.33 mW at code 15 at tt, IIP3 at least -4.9 dBm, K at least 4.0.

S21 at slow and slow_lowr, S11 at slow and NF at slow_lowr are still missed, by 0.30 to 0.46 dB, 0.05 dB and
0.04 dB. These are the third recorded attempt of the redesign, after passes 1 and 2.

The bound is power. At the null gm2 = k3 Avc* gm3 with k3 Avc* near 8.7, and M2 at gm/Id 13.5 then carries
about 0.64 mA per mS of gm3. The pole at rf_out (640 fF with the mixer) needs gm3 near 9 mS for 2.5 GHz, which
puts I2 at the null near 5.8 mA and, with the +/- 20 % span above it, I2 at code 15 near 8 mA: 12.7 mW with Mi
and the bias, against the specification's 10 mW. At 10 mW I2 reaches 5.0 mA at code 15, so gm3 stays near 6 mS
and the band edge gives up about 0.5 dB at the slow corners.

Servo output out of range
-------------------------

In the first servo the OTA drove the injector's gate directly. The injector's gate must sit below rf_out by
nearly a Vgs, which left the OTA's NMOS output device 25 to 96 mV out of saturation at code 15 at slow and at
the fast, hot, low-supply crossing. The OTA's gain fell to 2 to 12, rf_out moved 8 to 23 mV over the codes and
I3 rose 8 to 32 % with the code. The OTA now drives an NMOS that sinks the current of the injector's reference
diode (one finger of the injector), so the OTA's output sits near an NMOS Vgs whatever the injector needs.

Servo ringing
-------------

With the second stage in place the loop's unity-gain frequency rose to about 30 MHz, close to the pole of the
injector's reference diode and its 3.75 pF bypass, and rf_out swung 25 to 74 % past its settled level after a
50 uA step (servo bench). A 10 pF capacitor on the OTA's output and a 1 um by 4 um tail (about 3 uA) bring the
loop to a single dominant pole, and the swing is now under 12 % at every corner and code. The bypass stays on
the diode, because without it the diode's noise reaches rf_out multiplied by the mirror ratio.

Second stage out of its range at fast
-------------------------------------

The OTA's output cannot go below its tail node, which sits at the replica's source less the pair's Vgs. With a
16 um by 1 um pair the tail sat at 0.54 V at fast, so a 4 um second stage that must carry only about 60 uA at
code 0 could not be turned down far enough, the injector took all of M2's current and S21 fell to 4.5 dB. A
3 um by 3 um pair runs at a higher Vgs and puts the tail at 0.15 to 0.42 V over the corners, and a 3 um second
stage then stays in range from code 0 at fast to code 15 at slow (0.52 to 0.88 V).

Supply current in power-down
----------------------------

With the second stage in place the power bench drew 88 to 305 uA with iref at 0, against 0.03 uA before. The
OTA's output has no driver when its tail is off, its 10 pF held the second stage's gate up, and the second
stage drew the injector's reference diode's current from vdd. A switch gated by vbc now sits in the second
stage's source. vbc falls to 0 with iref, so power-down is back at 0.09 to 0.16 uA over the corners.

Servo row that measured the wrong thing
---------------------------------------

The first servo bench took the swing past the settled level from the start of the step, so it read the loop's
static residue (1.2 to 8.4 %) as a swing. The second review of the servo showed this against the loop gain of
a scratch deck. The bench now looks for the swing only after the peak, and prints the residue on its own.

Levers that did not help
------------------------

- A cascode on Mi, to take its Miller capacitance off x, raised the matching stage's gain and lowered Zin's
  real part: S11 fell to -6.3 dB at tt.
- M2 at 630 um with its replica scaled, to raise gm2 at the same current, added 0.25 pF to Ca, which loads x
  through Cf2: S11 fell to -6.1 to -6.8 dB, and the null did not move into the range.
- A longer injector (0.6 um) to lower its noise needs a larger reference current or a smaller mirror ratio,
  and the second stage could then no longer cover code 0 at fast and code 15 at slow together. 0.45 um was
  kept, which lowered NF at 1 GHz by 0.05 to 0.2 dB against 0.3 um.
- An OTA with 1 um or 2 um long devices kept its gain near 12, because the output device sat near triode
  (above). Its length was not the limit.

Crossings of the ranges, redesigned circuit
-------------------------------------------

``make crossings`` ran every bench of the redesigned schematic (commit with the servo's power-down switch) at
the three crossings as well as the five corners. No bench failed to run. Against the five corners:

- fast_hot_low (ff, 1.14 V, 85 C, bcs) is the worst case for S21 (9.41 dB), NF at the picked code (4.28 dB),
  IIP3 (-7.3 dBm, still inside the limit) and I3's spread (19.5 %), and its headroom is -76 mV (the servo's
  second stage at code 15). The null stays in the range.
- slow_fast_passives (ss, 1.14 V, 85 C, bcs) gives S21 of 9.59 dB, NF of 4.10 dB and the same -154 mV headroom
  as slow_lowr, and its null sits 2 codes above the range.
- fast_slow_passives (ff, 1.26 V, -40 C, wcs) meets every RF row: S21 10.7 dB, S11 -7.25 dB, NF 2.81 dB.

Each miss is one that the five corners already show (s21_band, nf_trimmed, cancel_in_range, headroom,
trim_span, nf_band), so no new row was added. fast_hot_low sets the worst NF and S21 of all eight cases, so it
is listed on signoff/pending under the key crossings.

From schematic to extracted core
--------------------------------

The core drawn at the final sizes (layout/rajah_hush.tcl, ``make core``) was simulated on its extraction
(capacitance only, with the two isolboxes added) by ``signoff run signoff/rajah_hush_core.toml``, against the
schematic with its estimated wire loads in ``signoff run signoff/rajah_hush.toml`` on the same commit.

.. list-table:: Penalty of the drawn core, worst code
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, extracted
     - slow_lowr, schematic
     - slow_lowr, extracted
   * - S21 at the band edge (dB)
     - 10.18
     - 9.53
     - 9.54
     - 8.84
   * - S11 over the band (dB)
     - -7.37
     - -6.60
     - -7.38
     - -6.55
   * - NF at 1 GHz at the picked code (dB)
     - 3.49
     - 3.56
     - 4.04
     - 4.14

The schematic's wire loads were estimates of 35 fF at x, 20 fF at y, 15 fF at a, 30 fF at rf_out and 192 fF at
rf_in. The extraction gives 177 fF at x, 51 fF at y, 74 fF at a, 42 fF at rf_out (besides the isolbox's
junction, which both views carry), 297 fF at rf_in and 20 fF at g3 (doc/layout.rst). The first drawing gave
216 fF at x and 186 fF at a, and S21 of 7.7 dB at tt, because the divider's ring of dummy units and a Metal3
route under the divider sat on a. Dropping the ring (the kit bounds only the total MIM area), a TopMetal1 route
of a and a short TopMetal1 jump from Cin to the divider brought S21 at tt to 9.53 dB. The rest of the penalty
sits in the input node: Cin's bottom plates and the divider's plates over the substrate cost 0.5 dB of S21 and
2.2 dB of S11 at tt in a run with each node's capacitance removed in turn, and closing it needs a change to the
circuit (a smaller Cin, or Cin's bottom plate shielded), not to the routing.

The models configuration on the extracted core
----------------------------------------------

The command benches sum the fingers that the extraction gives as separate devices (hush.netlist.find_group).
A first run of ``signoff run`` with signoff/rajah_hush.toml listing the core and its extraction met
cancel_typical (0.24 codes), cancel_corners, trim_excess, IIP3, K and power, but the servo deck (a 40 us
transient at codes 0 and 15, at most 5 ns a step) had not finished after 30 minutes at slow and fast.

The servo deck now wakes the macro at 1 us, steps rf_out at 10 us and ends at 20 us, with at most 10 ns a
step. The loop settles within 1.7 us of either event at every corner, so the windows still hold the settled
levels. On the extracted core it takes about 2 minutes a corner, and wake-up reads 1.34, 1.66 and 1.26 us at
tt, slow and fast (``signoff sim signoff/rajah_hush.toml servo --corner C``), against 1.33, 1.65 and 1.24 us
on the schematic with the long deck.

signoff/rajah_hush.toml now lists the core alone, with its layout, ``parasitics = "c"`` and, as the extracted
netlist, Magic's extraction with its two isolboxes (signoff's own extraction stops at the isolbox and asks
for the project's netlist). Every bench therefore runs on the extracted core, and the core's own
configuration keeps DRC, LVS, the LEF and the stability row. The planted exchange of Cf1 and Cf2 is now made
in a copy of the extracted netlist (tests/faults/swap_divider_core.py), since a patch of the leaves no longer
reaches what the benches simulate. It fails cancel_corners at every corner.

Smaller Cin plates on the extracted core
----------------------------------------

Cin's bottom plates put 240 fF on rf_in in the extraction, and a run with that capacitance halved and three of
the six plates removed (an edited copy of the extraction and of the core's schematic, sparam bench) gave S11 of
-7.09 dB at tt against -6.60 dB. The layout was then drawn with six 49.5 um plates (22 pF) against the right
edges of their 72 um places, so that the amplifier and the x jump stay where they are, and with 6 um straps in
place of the full-width joins between plates. The extraction gave 158 fF on rf_in, but x rose from 77 to 103
fF to vss, and the run of the sparam and trim benches on that extraction (``signoff sim
signoff/rajah_hush.toml sparam --corner C`` on a branch of this tree) gave the following, against the run of
the whole configuration before the change.

.. list-table:: Cin of six 49.5 um plates against six 70 um plates, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_lowr
   * - S11, worst code, dB
     - -6.72 (-6.60)
     - -6.33 (-6.20)
     - -7.09 (-7.09)
     -
   * - S21, worst code, dB
     - 9.66 (9.63)
     - 9.09 (9.05)
     - 10.25 (10.25)
     -
   * - NF at 1 GHz, picked code, dB
     -
     -
     -
     - 4.17 (4.14)

The change gains about 0.12 dB of S11 and 0.04 dB of S21 and costs 0.03 dB of NF at slow_lowr, where NF is
also missed, so it was not kept. The rest of x's capacitance is Mi's gate and the divider, which the circuit
sets.

Trim step fed forward into the injector
---------------------------------------

The servo's second stage xg2 used to carry the whole current of the injector's reference diode, which rises
with the code from 54 to 122 uA at tt, so the OTA's output had to swing over that range. It left xg2 154 mV out
of saturation at slow and slow_lowr, code 15, and the OTA's output device 32 mV out at fast, code 0. At ff,
1.26 V, 85 C the loop opened at code 0. The OTA's finite gain let I3 rise 6 to 12 % with the code, which took
the span of gm2/gm3 below 1.5 at slow, fast and slow_lowr.

The DAC's off units now run into vbinj instead of vss (port ioff of trim_dac). Their current falls by one DAC
step a code, so the diode's current rises by that step while xg2 carries 114 to 122 uA over the codes at tt
(doc/design.rst, Bias and trim). The injector stays 39 times its diode, and the servo makes up the remaining
3/42 of each step.

With xg2 unchanged (3 um by 1 um) the OTA's output held still, but xg2 stayed 154 mV out at slow, code 15,
since code 15 carries no off current and is the same point as before. Operating-point runs of scratch copies
then tried other second stages, with the margins of xg2 at slow, code 15 and of the OTA's output device at
fast, code 0.

.. list-table:: Second stages tried, operating point
   :header-rows: 1

   * - xg2 (W by L, um)
     - Source resistor
     - xg2 at slow, code 15 (mV)
     - OTA output device at fast, code 0 (mV)
     - I3 at ff, 1.26 V, 85 C, code 0 (mA)
   * - 3 by 1
     - none
     - -154
     - 100
     - 0.42
   * - 6 by 1
     - none
     - -17
     - -34
     - 0.03
   * - 6 by 0.5
     - 650 ohm
     - -37
     - 21
     - 0.08
   * - 4 by 0.3
     - 650 ohm
     - -30
     - 71
     - 0.23
   * - 2 by 0.13
     - none
     - 70
     - 149
     - 0.35
   * - 1.3 by 0.13
     - none
     - 28
     - 222
     - 0.41

A wider device of the old length lowers the OTA's output as fast as it lowers Vdsat, and a source resistor
lifts the output only by taking the same voltage from xg2's drain. A device of minimum length is velocity
saturated and keeps a high Vgs at a low Vdsat, so xg2 is now 1.3 um by 0.13 um and has no source resistor.

The schematic runs are ``signoff sim signoff/rajah_hush.toml BENCH --corner CORNER`` with the trim constants
regenerated by ``make trim-constants`` (n 0.683 against 0.599, kappa 0.041 against 0.033 /mA).

.. list-table:: Figures with the trim step fed forward, schematic
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow
     - fast
     - slow_cold
     - slow_lowr
   * - least saturation margin, mV (headroom)
     - 91
     - -17
     - 50
     - -53
     - -17
   * - xg2 at code 15, mV (headroom)
     - 125
     - 28
     - 233
     - 67
     - 28
   * - OTA output device at code 0, mV (headroom)
     - 299
     - 396
     - 222
     - 595
     - 396
   * - swing past the level after a step, % (servo)
     - 0
     - 0
     - 0.03
     - 0.002
     - 0
   * - settling after power-down, us (servo)
     - 0.88
     - 1.06
     - 0.78
     - 1.20
     - 0.98
   * - spread of I3 over the codes, % (cancel)
     - 1.07
     - 1.31
     - 0.94
     - 0.71
     - 1.31
   * - gm2/gm3 at code 15 over code 0 (cancel)
     - 1.625
     - 1.614
     - 1.595
     - 1.575
     - 1.614
   * - predicted code, in-circuit (cancel)
     - 14.5
     - 19.7
     - 11.5
     - 26.5
     - 14.4
   * - least Mi share, % (cancel)
     - 0.026
     - 0.092
     - 0.093
     - 0.262
     - 0.033
   * - S21 over the band, worst code, dB (sparam)
     - 10.30
     - 9.79
     - 10.81
     - 10.91
     - 9.62
   * - S11 over the band, worst code, dB (sparam)
     - -7.37
     - -6.95
     - -7.84
     - -7.36
     - -7.38
   * - NF at 1 GHz, picked code, dB (trim)
     - 3.44
     - 3.78
     - 3.02
     - 2.63
     - 4.04
   * - NF over the band, picked code, dB (trim)
     - 4.28
     - 4.81
     - 3.66
     - 3.52
     - 4.92

cancel_typical is 0.46 codes at tt (the least share lies at code 15, the prediction at 14.5), the trim bench's
20 mismatch samples at tt put NF at the picked code at most 0.029 dB above the best code, and the power bench
gives 9.33 mW at code 15 and 0.12 uA in power-down at tt, as before. S21 rose by 0.08 to 0.17 dB at
every corner and NF at the picked code fell by 0.02 to 0.07 dB except at slow_lowr, where it is 4.044 dB
against 4.040 dB. The stability and iip3 benches give K of at least 4.06 and IIP3 of -4.48, -4.94, -4.06, -3.61
and -4.25 dBm at tt, slow, fast, slow_cold and slow_lowr, within 0.3 dB of before. I3 sits about 7 % above its level before (0.465 against 0.435 mA at code 8, tt), because
the OTA's output now rests higher (0.825 V against 0.688 V at code 8, tt) and the OTA's offset follows it. Over
the second stages above, I3 at tt, code 0 ran from 0.41 mA with the output at 0.58 V to 0.47 mA with it at
0.87 V. The higher I3 moved the typical null from code 13.2 to 14.5.

At ff, 1.26 V, 85 C, a copy of signoff/rajah_hush.toml with that corner added ran the headroom and cancel
benches. The loop stays closed: I3 is 0.415 to 0.423 mA over the codes, the least margin is 12 mV (the OTA's
output device at code 0), cancel_corners reads 0.094 % and NF at 1 GHz is 4.36 to 4.66 dB, where the open
loop gave 5.9 dB.

The OTA's tail is still 17 mV out of saturation at slow and slow_lowr and 53 mV at slow_cold at every code.
Its drain sits at the replica's source less the pair's Vgs, and its Vdsat, set by the iref mirror's gate,
is 0.24 V at slow_cold, so the feed-forward does not reach it. In the same scratch runs an 18 um by 3 um pair
lifted the tail to 8 mV at slow_cold and 63 mV at slow, but put the OTA's output device 33 mV out at ff,
1.26 V, 85 C, code 0 (I3 0.41 mA), and a 0.5 um by 2 um tail gained 25 mV at slow_cold. Neither is built.

Short servo tail, and a lower I3 tried
--------------------------------------

The tail is now 0.3 um by 0.3 um. It shares the iref mirror's gate, so its own threshold sets its Vdsat, and
below about 0.5 um the threshold is higher: Vdsat at slow_cold falls from 0.24 to 0.16 V. Its current rises to
5.5 uA at tt (3.0 uA at slow_cold, 8.3 uA at ff, 1.26 V, 85 C), which lowers the tail node where the OTA's
output device has least room. On the extracted core the headroom bench gives 28.2 mV at slow and 24.1 mV at
slow_cold (``signoff sim signoff/rajah_hush.toml headroom --corner C``), and the cancel bench at tt puts the
predicted code 0.05 codes from the least Mi share. Magic's match and the kit's DRC pass on the redrawn tail.

The same pass tried to centre the null by lowering I3 with a narrower replica sink xn3, which raises gm2/gm3
at every code. It moved the null as planned, but cost S21 and NF at every corner (runs of the core over its
leaves, ``signoff sim ... --schematic``, so without wire loads):

.. list-table:: I3 against the null's place, S21 and NF
   :header-rows: 1

   * - xn3
     - I3 at tt, code 8
     - Predicted code (tt, slow, fast, slow_cold, slow_lowr)
     - S21, worst code, dB (same order)
     - NF at the picked code, dB (same order)
   * - 1.5 um (kept)
     - 0.465 mA
     - 14.3, 19.4, 11.3, 26.0, 14.2
     - 10.91, 10.44, 11.39, 11.54, 10.24
     - 3.38, 3.72, 2.98, 2.58, 3.99
   * - 1.2 um
     - 0.370 mA
     - 7.8, 11.6, 5.3, 13.8, 7.7
     - 10.68, 10.23, 11.15, 11.31, 10.04
     - 3.68, 4.00, 3.26, 2.82, 4.27
   * - 1.12 um
     - 0.345 mA
     - 6.2, 9.7, 3.8, 11.1, 6.1
     - 10.61, 10.16, 11.07, 11.24, 9.98
     - 3.77, 4.08, 3.35, 2.90, 4.36

On the extracted core the 1.12 um point met cancel_in_range at every corner (margins of 3.4 to 6.8 codes) but
put NF at the picked code at 3.97 dB at tt, 4.33 dB at slow and 4.58 dB at slow_lowr. NF is least at codes 13
to 15 at every corner, because it falls with I2 faster than the residue of Mi's noise grows, so a null placed
mid-range trades the specification's NF for an own row. xn3 therefore stays at 1.5 um, and the null at slow
and slow_cold lies above code 15 (cancel_in_range on the pending list).

Verilog-A model of gain and noise
=================================

The model bench (benches/model.py) simulates the extracted core at the run's corner, fits the model
(hush/model.py), compiles model/rajah_hush.va with OpenVAF into the run's folder, and runs it in ngspice at
every code with the same 50 ohm source and 300 fF load. doc/design.rst gives the model's equations and the
parameters at tt. Runs below are ``signoff sim signoff/rajah_hush.toml model --corner CORNER --out
build/model-CORNER`` unless named.

Ca from the band missed s
-------------------------

The first fit took the matching stage from Kirchhoff's law at rf_in, x and y in both runs (the source and the
test current at y), with the drawn Rf, Cf1 and Cf2, and one Ca from Kirchhoff's law at a over the band. S21 at
1 GHz came out 0.30 dB high at code 0 and 0.47 dB high at code 15 at tt. s in the core falls from 0.672 at code
0 to 0.658 at code 15, because M2's gate capacitance grows with I2, while the model held 0.686, and the model's
a led x by 6.0 degrees against 9.5 in the core. A Ca fitted at each code over the band, still from Kirchhoff's
law at a, gave 0.51 dB. Reading Ca at each code from s and A at 1 GHz under the source,
Ca = \|Cf2 + Cf1 v(y)/v(x)\| / \|v(a)/v(x)\| - Cf1 - Cf2, as a straight line in I2, brought the error to
0.26 dB (replays of the saved tt run in a scratch folder).

Fitting the matching stage from the source run alone gave the same S21 error (0.27 dB) but gmi of 19.8 mS and
RL of 1.10 kohm, against 26.9 mS and 479 ohm with both runs and 26.6 mS and 532 ohm from the operating point
(design point). Under the source y follows -A v(x), and the two conductances are not separable there. The fit
uses both runs. A transcapacitance of Mi (j w Cm v(x) into y) and a conductance at x were tried as further
unknowns. They moved the S21 error between 0.16 and 0.26 dB and the S11 error between 1.0 and 2.1 dB, and were
not kept.

NF of the model at the hot and cold corners
-------------------------------------------

The first corner runs gave nf_error_db of 0.54 dB at slow and 0.58 dB at fast, against 0.13 dB at tt. The model
deck carries no header, so it ran at 27 C while the source resistor's dtemp was taken from the corner's
temperature, which put the source at 232 K at slow. The deck now sets ``.temp`` to the corner's, and a replay of
the slow run gave 0.14 dB.

S11 at the top of the band
--------------------------

S11 of the model differs from the core's by 1.42 dB at most at tt, at code 0 and 2.5 GHz (-6.92 dB in the core,
-5.51 dB in the model). At code 8 the core's input impedance is 66.1 - 22.5j ohm at 0.3 GHz, 52.8 - 29.3j at
1 GHz and 28.5 - 32.8j at 2.5 GHz, and the model's 66.4 - 21.0j, 56.4 - 31.5j and 24.4 - 36.8j ohm. With the fitted
parameters, Kirchhoff's law at y leaves a residual of 1.5 % of Mi's current at 0.3 GHz, growing to 3.5 % under
the source and 6.4 % under the test current at 2.3 GHz, against 1.4 % at most at x and 0.6 % at rf_in (code 8).
y carries something that the network of the model does not hold, and x sees it through Rf and Cfb. S11 is
printed and gates nothing.

Model bench at the five corners
-------------------------------

The bench ran at each corner after the fixes above, one corner at a time, from the tree of commit "Model bench:
run the model deck at the corner's temperature". Every run compiled the model, and the compiled model agreed
with the fit's own equations (hush/model.py) within 1e-8 dB of S21 at every code (mirror_error_db).

.. list-table:: Model against the extracted core
   :header-rows: 1

   * - Corner
     - s21_error_db (at most 0.5)
     - s11_error_db
     - nf_error_db
     - gm2_step_min (at least 0.5)
   * - tt
     - 0.264
     - 1.415
     - 0.130
     - 0.879
   * - slow
     - 0.277
     - 1.371
     - 0.145
     - 0.876
   * - fast
     - 0.268
     - 1.455
     - 0.122
     - 0.858
   * - slow_cold
     - 0.293
     - 1.391
     - 0.117
     - 0.822
   * - slow_lowr
     - 0.263
     - 1.424
     - 0.142
     - 0.876

Planted fault dac_unit
----------------------

tests/faults/dac_unit.patch ties xu3_8's drain to vdd in leaves/trim_dac.spice and draws the same unit of the
DAC's array (the last unit of the bottom row) with its drain strip on the source track, as the dummies are.
On a scratch copy of the tree, ``git apply`` and ``make netlists core`` passed, with Magic's match, and the
extraction held seven units on p3 and one with drain and source on vdd. The model bench on that copy gave
gm2_step_min of 0.0020 at tt (gm2 50.70 mS at code 7 and 50.71 mS at code 8), and 0.0057, 0.0012, 0.0048 and
0.0057 at slow, fast, slow_cold and slow_lowr (``--corner slow,fast,slow_cold,slow_lowr -j 1``), so dac_step
fails at every corner. model_s21 stayed met there (0.26 to 0.29 dB), since the model takes its steps from the
same core.

NF of the model against code and frequency
------------------------------------------

The model bench ran at the five corners as above (the commands of ``make model-sweeps``), and then
``python3 scripts/model_sweeps.py build/model-CORNER/spec/model/CORNER/model.json ...`` swept the compiled
model at twelve frequencies from 0.3 to 2.5 GHz at every code.

.. list-table:: NF of the model (dB) at codes 0 and 15
   :header-rows: 1

   * - Corner
     - 0.3 GHz
     - 1.1 GHz
     - 2.5 GHz, code 0
     - 2.5 GHz, code 15
   * - tt
     - 3.41 to 3.09
     - 3.95 to 3.49
     - 5.73
     - 4.87
   * - slow
     - 3.69 to 3.30
     - 4.41 to 3.84
     - 6.50
     - 5.49
   * - fast
     - 3.00 to 2.81
     - 3.37 to 3.08
     - 4.80
     - 4.21
   * - slow_cold
     - 2.40 to 2.26
     - 2.97 to 2.71
     - 4.77
     - 4.12
   * - slow_lowr
     - 4.09 to 3.66
     - 4.66 to 4.08
     - 6.51
     - 5.55

NF falls with code at every frequency and corner, as on the core. At the top of the band the model reads high.
The trim bench at tt on the extracted core gives 5.24 dB at code 0 and 4.54 dB at code 15 as the worst over
the band, against 5.73 and 4.87 dB from the model. The model's noise terms are white currents into rf_out, fitted
at 1 GHz. In the core, Rf's and Mi's noise reaches rf_out through y and falls with the pole at y, as the source's
does, which is the likely reason. The model's NF at the band edge reads 0.3 to 0.5 dB high at tt, and it serves
trends against code, not the nf_band row.

Trim yield on model dies
------------------------

``signoff sim signoff/rajah_hush.toml trim --corner tt --samples 20 -j 1 --out build/trim-mismatch`` (the
command of ``make trim-yield`` with one core) ran the trim bench at tt and its 20 fixed-seed mismatch samples on
the extracted core, and then ``python3 scripts/trim_yield.py build/model-tt/spec/model/tt/model.json
build/trim-mismatch/spec/trim --dies 1000 --seed 7`` made the dies. Each sample moves the model from tt by what
its trim terms show against the typical run: A sets gmi, A and s set Ca, gm2/gm3 at code 0 sets gm2(0), and n,
k3, k3 Avc* and kappa set their own parameters, while I2 at code 0 and the sample's supply current at every code
give the DAC's steps. The 1000 dies are the mean of the 20 sample models plus random mixtures of their deviations,
so they keep the samples' correlations. On each die the trim procedure (hush/trim.py, with its typical
constants) picks a code from the model's S21 at 1 GHz and the sample's supply currents, and the excess is the
model's NF at that code over its NF at its best code.

.. list-table:: Trim procedure on 1000 model dies, tt
   :header-rows: 1

   * - Figure
     - Value
   * - dies within 0.3 dB of their best code
     - 1000 (100 %)
   * - dies the procedure refused
     - 0
   * - excess, mean and largest (dB)
     - 0.058 and 0.147
   * - excess, 99th percentile (dB)
     - 0.136
   * - picked codes
     - 4 to 15
   * - the 20 samples on the core, largest excess (dB)
     - 0.046

The model's typical die picks code 11 and is best at code 15, 0.065 dB apart, where the core at tt picks code
14 (0.016 dB above its best code 15) and the samples pick codes 12 to 15. The model reads S21 0.21 dB high at code
0 and 0.26 dB at code 15, so the gain that the procedure fits rises a little faster with code than on the core,
which moves its pick down. NF is flat near the best code in both, so the excess stays small.

Least share read at the end of the trim range
---------------------------------------------

On the extracted core at tt, Mi's share of the output noise still falls at code 15 (0.0401 % at code 14,
0.0348 % at code 15), and the cancel bench read the least share at code 15 itself because the parabola was
only fitted around an inner least code. A null at code 17 would then have read the same 0.05 codes of error,
so cancel_typical could pass on the end of the range. The least share is now the vertex of the parabola through
three consecutive codes, the least code and its neighbours or the three end codes, and the vertex may lie
outside 0 to 15. Where those three codes are flat or fall in a straight line there is no vertex, and the cancel
bench prints no code_error, so that cancel_typical fails. ``signoff sim signoff/rajah_hush.toml cancel --corner
tt`` on the extracted core now puts the least share at code 15.04 against the predicted 14.95, and
cancel_typical reads 0.094 codes.

Servo wake-up from an unsettled state
-------------------------------------

The servo deck took its power-down state from the transient's own operating point with iref at 0. Where that
operating point failed, ngspice fell back to a transient of its own, so servo_wake was timed from whatever
state the fallback left. A node shunt of 1e12 ohm (as in the power bench) makes the point converge, but on the
servo deck it slowed the transient twelvefold.

The servo bench is now a command bench (benches/servo.py) with two steps. A first run with ``.option
rshunt=1e12`` finds the power-down operating point at codes 0 and 15. The transient at each code, without the
shunt, then holds every node at that point with ``.ic`` while it finds its own operating point, and releases
them at the start. The bench fails on any transient fallback in either run, and prints how far rf_out moves
before iref returns (under 5 uV at tt and slow_cold), which shows that the state was settled. Because the state
no longer needs to settle, iref returns at 0.5 us, the level is taken from 4 to 5 us, the 50 uA step comes at
5 us and the run ends at 8 us. The measurements moved from the deck into hush/servo.py.

.. list-table:: Servo bench before and after, ``signoff sim signoff/rajah_hush.toml servo --corner C``
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - slow_cold, after
   * - servo_wake, codes 0 and 15 (us)
     - 0.573 and 0.744
     - 0.569 and 0.742
     - 0.731 and 0.864
   * - servo_stable, codes 0 and 15 (%)
     - 0.0044 and 0.0017
     - 0.0046 and 0.0023
     - 0.0001 and 0.0010
   * - static residue, codes 0 and 15 (%)
     - 1.149 and 1.280
     - 1.149 and 1.282
     - 0.924 and 1.026
   * - bench time (s)
     - 379
     - 131
     - 80

At slow_cold the CI run gave servo_wake 1.559 us, against 0.864 us from the settled state. At tt, code 0 the
transient cuts its step to about 0.1 ns after every 10 ns step once the loop has settled, so the time after the
step sets most of the bench's time.

Touchstone files that carried the test fixture
----------------------------------------------

The touchstone bench included the benches' fixture, so its files held the 300 fF mixer input on rf_out, 1 nF
DC blocks in series with both ports and 1 kohm on the trim pins. An integrator who adds the mixer would have
counted its input twice. The bench now puts the ports on rf_in and rf_out themselves and feeds the supply,
iref and the trim pins from ideal DC sources. A port is also a DC path, so port 2's source is set to rf_out's
own level. Secant steps on that voltage, with an operating point at each, bring the port's DC current under
10 nA (rf_out at 0.681 V at tt, code 14), and ``make views`` refuses a run whose port 2 carries more than
100 nA.

At tt and code 14 (``signoff sim signoff/rajah_hush.toml touchstone --corner tt --at code=14``), the new file
with the 300 fF shunt and the two 1 nF blocks added in scikit-rf gives back the old file within 0.002 dB in
all four S-parameters from 10 MHz to 20 GHz, so the level held at rf_out changes nothing else. On 50 ohm, S21 at 1 GHz is 8.07 dB for the macro alone against
7.99 dB with the fixture, and 5.62 dB against 5.21 dB at 2.5 GHz.

Capacitance on rf_out
=====================

S21 at 2.5 GHz is least at code 0 at every corner, and on the first extracted core it missed the
specification's 10 dB at tt (9.64 dB), slow (9.06) and slow_lowr (8.92). rf_out then carried about 430 fF of
the macro's own besides the 300 fF mixer load, most of it the injector's drain (145 fF at code 15, 93 fF of it
overlap to vbinj), M2c's drain (123 fF) and the junction of M3's isolbox (72 fF). A negative capacitor on a
scratch copy of the extraction showed about +0.77 dB of S21 for every 100 fF taken off rf_out.

Figures below are from the extracted core (``make netlists core``, then ``signoff sim
signoff/rajah_hush.toml BENCH --corner CORNERS --out build/runs/NAME``, with ``--samples 0`` for the trim
bench). Levers marked as scratch were run on hand-edited copies of the extraction and the core's schematic,
with a copy of the configuration that names them, and are not in the project.

Fewer injector fingers and the isolbox's NWell on rf_out
--------------------------------------------------------

The injector went from 39 fingers of 6.6 um to 26 at the same length (0.3 um). It now carries I2 - I3 at a
higher overdrive, with its diode xinjr at 4.4 um to keep the ratio of 39. The higher Vsg lowers vbinj and so
xg2's Vds, and xg2 went from one finger of 1.3 um to two of 2 um to lower its Vdsat. The NWell of M3's isolbox
is now on rf_out instead of vdd, which shorts the P-well junction and leaves only the NWell's junction to the
substrate on rf_out. The layout keeps the box's ring 1.8 um from the injector's well (NW.b1) and takes M3's
drain bar to vdd on Metal3, since the ring no longer carries vdd. The kit's DRC deck (run_drc.py with
``--no_density``, one thread) found no violation on the drawn cancelling stage and core.

.. list-table:: Extracted core before and after
   :header-rows: 1

   * - Figure
     - Before, tt
     - After, tt
     - Before, slow_lowr
     - After, slow_lowr
   * - S21 at 2.5 GHz, code 0 (dB)
     - 9.64
     - 10.33
     - 8.92
     - 9.64
   * - S21 at 2.5 GHz, code 15 (dB)
     - not run
     - 12.19
     - 11.03
     - 11.63
   * - S11, worst over the band and codes (dB)
     - -6.60
     - -6.57
     - -6.55
     - -6.54
   * - NF at 1 GHz, picked code (dB)
     - 3.51
     - 3.43
     - 4.13
     - 4.06
   * - picked code
     - 14
     - 15
     - 15
     - 15
   * - least saturation margin (mV)
     - 91.2
     - 91.5
     - 28.2
     - 14.3

Runs: ``sparam --corner tt,slow_lowr -j 2 --out build/runs/final_sparam``, ``trim --corner tt,slow_lowr
--samples 0 -j 2 --out build/runs/final_trim``, ``headroom --corner tt,slow,fast,slow_cold,slow_lowr -j 2
--out build/runs/final_headroom``, ``power --corner tt`` and ``stability --corner tt``. The "before" column is
the results table of the README. The least margin is xg2's at slow and slow_lowr, code 15 (14.3 mV), and the
other corners give 91.5 mV at tt (M2), 49.7 mV at fast (M2) and 24.3 mV at slow_cold (M2), all at code 15.
Supply power at code 15 is 9.34 mW at tt, and the least Rollett K over the codes is 4.02 at tt.

rf_out now carries 93 to 104 fF of the injector's drain and 27 fF of the isolbox at tt (the whole list is in
the Design document, section Capacitance at rf_out and d2), about 86 fF less than before at code 15. The 0.69
and 0.72 dB gained at code 0 agree with the slope of the negative-capacitor runs. NF at the picked code fell
by 0.07 to 0.08 dB, since the gain rose more than the injector's noise. S11 is 0.03 dB worse at tt. S21 still
misses at slow_lowr by 0.36 dB, which is about 45 fF more at rf_out, and NF at slow_lowr by 0.06 dB.

At the other corners (``sparam --corner slow,slow_cold -j 2 --out build/runs/final_sparam_slow`` and ``sparam
--corner fast --out build/runs/final_sparam_fast``) S21 at code 0 is 9.77 dB at slow (9.06 before), 10.89 dB at
slow_cold (10.22) and 10.93 dB at fast (10.26), and the worst S11 is -6.19, -6.62 and -7.05 dB (-6.20, -6.63
and -7.09 before). S21 thus misses at slow and slow_lowr only, by 0.23 and 0.36 dB.

The trim bench's 20 mismatch samples at tt (``signoff sim signoff/rajah_hush.toml trim --corner tt -j 2 --out
build/runs/final_trim_mismatch``) all pick code 15, which is also each one's best code, with NF from 3.20 to
3.70 dB. Their supply power at code 15 is 9.29 mW on average (standard deviation 0.21 mW) and 9.67 mW at most.

Levers tried and not kept
-------------------------

Each was run on a scratch copy of the extraction and schematic of the tree above.

- M3 and its replica with their bulk on vss and no isolbox. S21 at code 0 fell to 10.28 dB at tt and 9.56 dB
  at slow_lowr, and S11 to -6.55 and -6.52 dB. With the isolbox's NWell on rf_out the box costs 27 fF, less
  than what M3's body effect then takes from the follower.
- M2c at 24 of its 36 fingers (120 um), with vbc unchanged. S21 at code 0 rose to 10.64 dB at tt and 9.93 dB at
  slow_lowr (+0.31 and +0.29 dB), but S11 fell to -6.44 and -6.39 dB, and M2 went 7.7 mV into triode at
  slow_cold, code 15 (M2c's higher Vgs pulls d2 down). The lever needs vbc raised with it, which is the bias
  generator's replica of M2c, and it costs S11.
- The injector and its diode at 0.2 um with the widths scaled by 2/3 (the same W/L). S21 at code 0 rose to
  10.52 dB at tt and 9.84 dB at slow_lowr (+0.19 and +0.21 dB), S11 fell by 0.05 dB at tt and 0.04 dB at
  slow_lowr, NF at the picked code rose to 3.48 and 4.11 dB (+0.05 dB at both), and xg2 went 7.7 mV into
  triode at slow, code 15.

None of the three closes S21 at slow_lowr alone, and the two that gain S21 cost NF or S11, which miss as well.

Capacitance at x
================

S11 on the extracted core was worst at code 15 and 2.5 GHz at every corner: -6.60 dB at tt, -6.20 at slow and
-6.55 at slow_lowr against the specification's -7 dB. The budget bench (Input at the band edge in the design
notes) shows where x's load sits. Mi's gate overlap and its Cgd are set by its width, and a different finger
layout changes neither, since the model's overlap is per width. The x-y wiring was 4.4 fF. The removable parts
were the divider's bottom plates on x (44 fF to the substrate), the fringe of Cin's top plates (26 fF) and
Cin's bottom plates on rf_in (240 fF), which sit on the input as much as x does, since Cin is nearly a short
at 2.5 GHz.

Levers on copies of the extracted netlist
-----------------------------------------

Each lever was first tried on an edited copy of the extracted netlist (capacitors added or removed inside the
core's subcircuit, devices deleted or resized), and the sparam deck that ``signoff sim`` had written at tt was
rerun on it with ngspice.
The figures are the worst S11 over the codes and S21 at codes 0 and 15.

.. list-table:: Levers on copies of the extracted core, tt
   :header-rows: 1

   * - Change
     - S11 (dB)
     - S21 code 0 (dB)
     - S21 code 15 (dB)
   * - none
     - -6.60
     - 9.64
     - 11.62
   * - divider's bottom plates from x to a (44 fF to vss, 3 fF to y)
     - -6.68
     - 9.63
     - 11.60
   * - 26 fF less from x to vss
     - -6.75
     - 9.68
     - 11.66
   * - 100 fF less from a to vss
     - -7.01
     - 9.81
     - 11.81
   * - 100 fF less from rf_in to vss
     - -7.19
     - 9.79
     - 11.77
   * - Cf2 of 27 units
     - -6.64
     - 9.54
     - 11.49
   * - Rf 7 % shorter
     - -6.75
     - 9.58
     - 11.58
   * - Cin of four plates (rf_in 240 to 160 fF, x 9 fF less)
     - -7.01
     - 9.74
     - 11.73

A capacitance on a costs about 70 % of what it costs on x, because a follows x by s = 0.77 and feeds back
through Cf2. Moving the bottom plates to a therefore gains only 0.08 dB. Cin's bottom plates are the largest
removable load. Fewer plates cost the real part of the input at the bottom of the band, but Cin of 29.5 pF still
leaves 2.5 GHz the worst frequency. A smaller Cf2 unloads x but lowers s, and S21 and the cancelling path lose
more than S11 gains. A shorter Rf raises the input's real part and its inductive part, but lowers A and adds
Rf's noise.

Kept: Cin of four plates and the divider's plates turned
--------------------------------------------------------

Cin is now four 70 um plates in the upper two rows of its old place, so that the amplifier, the x jump and the
channel beside it stay where they were. The divider now has every bottom plate on a, joined on Metal5, and Cf2's
top plates on x, strapped along the rows into a TopMetal1 bar on the left. Cf1 sits in the array's top right
corner with its top plate on y, which leaves upwards on TopMetal1 and drops to Metal4 at the upper edge. The
other corners and the place left of Cf1 are empty, with no dummies. a leaves on a Metal5 strap to a TopVia1 at
the right edge. The planted open unit of the core's configuration follows the new strap loop and still fails
Magic's match in ``make core`` (run on a copy of the tree with the patch applied).

``make netlists core`` passed with the rule checks and Magic's match. ``python3 scripts/net_caps.py
build/lvs/rajah_hush_extracted.spice rajah_hush`` gives the wiring below.

.. list-table:: Wiring on the input nets, extracted core (fF)
   :header-rows: 1

   * - Net or pair
     - Before
     - Now
   * - rf_in to vss
     - 240.4
     - 163.1
   * - x, total
     - 176.9
     - 116.1
   * - x to vss
     - 76.9
     - 45.5
   * - x to y
     - 4.4
     - 2.0
   * - x to a
     - 39.5
     - 33.6
   * - a, total
     - 73.8
     - 92.0
   * - a to vss
     - 29.3
     - 53.4

The benches on that extraction gave the following (``signoff sim signoff/rajah_hush.toml sparam --corner
tt,slow_lowr -j 2`` and ``--corner slow``, ``trim --corner tt,slow_lowr --samples 0 -j 2``, ``headroom power
--corner tt -j 1``). The figures in parentheses are those of the tree before the change: S-parameters at tt
and slow_lowr from the same sparam command, the rest from the results table of its full sign-off run.

.. list-table:: Cin of four plates and the divider's plates turned, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_lowr
   * - S11, worst code (dB)
     - -7.05 (-6.60)
     - -6.62 (-6.20)
     - -7.01 (-6.55)
   * - S21, worst code (dB)
     - 9.78 (9.64)
     - 9.20 (9.06)
     - 9.06 (8.92)
   * - S21 at code 15 (dB)
     - 11.74 (11.62)
     - 11.25
     - 11.15 (11.03)
   * - NF at 1 GHz, picked code (dB)
     - 3.51 (3.51)
     -
     - 4.14 (4.13)
   * - NF 0.3 to 2.5 GHz, picked code (dB)
     - 4.42 (4.53)
     -
     - 5.11 (5.20)

The procedure picks code 15 at both corners, which is also the best code. The least saturation margin at tt
stays 91.2 mV and the supply power at code 15 stays 9.33 mW. S11 now meets the specification at tt and
slow_lowr with little margin and still misses at slow by 0.38 dB. At slow the input's susceptance is the same
as at tt, but A is lower and the real part of the input falls from 14.8 to 13.7 mS (design notes, Input at the
band edge), so the rest of the miss lies in Mi's gain as much as in the capacitance. NF at slow_lowr rose by
0.01 dB.

The turned divider moves the null. Its bottom plates add 24 fF to a, which raises Avc* and lowers s, and the
cancel bench (``signoff sim signoff/rajah_hush.toml cancel --corner tt,slow_lowr -j 2``) puts the in-circuit
null at code 15.20 at tt (14.95 before) and 15.30 at slow_lowr (15.08 before). cancel_in_range then reads -0.20
and -0.30 codes, and cancel_typical fails at tt, since a null past code 15 adds the DAC's whole span to the
distance (16.2 codes). The least Mi share stays at 0.046 and 0.061 % (cancel_corners).

Cin's change is a commit of its own. Drawn alone and extracted on a copy of the tree, it gave S11 of -6.99 dB at
tt and -6.95 dB at slow_lowr, S21 at code 0 of 9.74 and 9.03 dB, NF at the picked code of 3.50 and 4.13 dB and
the null at code 14.86 at tt (cancel_typical 0.14 codes), with the commands above. So Cin's change alone keeps
the null in range and misses S11 by 0.01 to 0.05 dB, and the turned divider meets S11 at tt and slow_lowr but
moves the null out of the range until the DAC's range is placed over it.

Not kept: Rf of 3.24 um
-----------------------

A shorter Rf lowers Avc* (d ln Avc*/d ln Rf = 0.67) and raises the input's real part. With both changes above and
Rf drawn 3.24 um long instead of 3.34 um (about 455 ohm against 467 ohm with its heads), the same commands gave
the following.

.. list-table:: Rf of 3.24 um on top of both changes, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_lowr
   * - S11, worst code (dB)
     - -7.12
     - -6.68
     - -7.07
   * - S21, worst code (dB)
     - 9.75
     - 9.18
     - 9.03
   * - in-circuit null (code)
     - 14.47
     -
     - 14.54
   * - NF at 1 GHz, picked code (dB)
     - 3.55
     -
     - 4.18

It brings the null back inside the range at both corners (cancel_in_range 0.53 and 0.46 codes) and adds 0.06
dB to S11, but costs 0.04 dB of NF at slow_lowr, where NF is missed, and 0.03 dB of S21. It was not kept.

Not kept: Cin of three plates
-----------------------------

On a copy of the new extraction with one more Cin plate removed and rf_in's load scaled from 163 to 123 fF, the
sparam deck gave S11 of -7.19 dB at tt and -7.16 dB at slow_lowr, and S21 at code 0 of 9.81 and 9.09 dB. It was
not drawn, because the drawn Cin of 22 pF in an earlier pass cost NF at slow_lowr, where NF is missed, and the
gain at slow (about 0.14 dB) does not close S11 there.

What remains
------------

S11 at slow and the null's place against the DAC's range are open. The largest term at x is the divider seen through Cf2, 13.6 to 14.6 mS at tt, and it is set by a's load. About
80 % of a's 0.6 pF is M2's gate, of which 414 fF is gate overlap. Every 100 fF less on a gains about 0.4 dB of
S11 and 0.17 dB of S21 and raises s, so a shorter or narrower M2 at the same gm helps S11, S21 and NF together.

Bias chain after the extracted core
===================================

Figures in this section are from the extracted core unless a schematic run is named. No device of the bias
chain or the DAC was resized in this pass: the runs below measure the spread and the headroom of the drawn
circuit and size the levers on scratch copies, which are not in the project.

Headroom row over the whole bias chain
--------------------------------------

The headroom row judged only the amplifier's devices and the servo's output device, tail and second stage. The
headroom bench now finds every current-carrying MOS group of the core by its terminals: the iref diode and its
three copies, the PMOS reference xp0, the code-0 reference xpb2, the cascode source xpc, the DAC's reference and
its four bits, M2's replica and its cascode, the cascode diode xnc, M3's replica and its sink xn3, the OTA's
pair, diode and load, and the injector's diode. It prints the cascode bias's triode device xnt, the power-down
switch, the DAC's steering switches and its inverters by name with their Vds, and judges none of them. The
margin of a group is the least over its fingers, because each finger of the extraction draws its own mismatch,
and the bench prints every group's current beside it.

``signoff sim signoff/rajah_hush.toml headroom --corner tt,slow,fast,slow_cold,slow_lowr -j 2 --out
build/runs/headroom1`` gave these least margins:

.. list-table:: Least saturation margins over codes 0 and 15, extracted core
   :header-rows: 1

   * - Corner
     - Least margin (mV)
     - Device
     - Next least
   * - tt
     - -14
     - xpc, both codes
     - M2's cascode replica xm2cr, +15 at code 0
   * - slow
     - -143
     - xpc, both codes
     - xm2cr, +10 at code 0, then xg2 and xn2 at +28
   * - fast
     - +37
     - M2's replica, code 15
     - M2, +50 at code 15
   * - slow_cold
     - -11
     - xpc, both codes
     - M2, +24 at code 15
   * - slow_lowr
     - -143
     - xpc, both codes
     - as slow

So the row, which passed over its former list, now fails at four corners on xpc alone, and it is on the pending
list. The DAC's units keep at least 70 mV and the OTA's loads 120 mV at slow.

The cascode source at the slow corners
--------------------------------------

xpc hangs on vbp, whose Vdsat is Mp's (0.33 V at slow). We tried a source of its own on scratch copies of the
schematic: two more units of the iref mirror (25 uA) into a PMOS diode of 8 um by 0.5 um, copied by xpc at the
same size, run with the headroom bench at the five corners.

.. list-table:: xpc from its own diode, schematic scratch copies (margins in mV)
   :header-rows: 1

   * - xnt
     - xpc at slow
     - xm2cr at slow, code 0
     - M2 at slow_cold, code 15
     - M2 at fast, code 15
   * - 1 um by 2.6 um (as drawn)
     - -77
     - -29
     - +42
     - +57
   * - 1 um by 2.2 um
     - -50
     - -4
     - +18
     - +29

The diode lowers xpc's Vdsat to 0.22 V at slow (0.19 V at 16 um by 0.5 um), but xpc then carries its full
25 uA, and xnt's Vds, which is d2's level, rises with it to 0.36 V. vbc reaches 1.0 V, and the gain in Vdsat is
lost. A shorter xnt lowers d2 everywhere, while M2 at slow_cold and fast, code 15, has no more to give. The
cause is the temperature coefficient of the triode reference: d2 goes from 0.22 V at slow_cold to 0.34 V at
slow, while M2's Vdsat goes only from 0.125 to 0.155 V. A fix needs a reference for d2 that follows M2's Vdsat
over temperature, not only a lower Vdsat for xpc. The drawn circuit stays as it is, and its xpc carries 18 uA
at slow.

Supply power over the mismatch samples
--------------------------------------

The trim bench now prints the supply power at code 15 of each run from its own operating point (v(vdd) times
the supply current), and the own row power_mismatch holds each of the 20 samples at tt to 10 mW.
``signoff sim signoff/rajah_hush.toml trim --corner tt --samples 20 -j 2 --out build/runs/trim_mismatch0`` gave
9.33 mW on the nominal die and 8.62 to 10.19 mW over the samples (mean 9.39 mW, sigma 0.45 mW or 4.8 %). Samples
6, 18 and 3 draw 10.19, 10.09 and 10.00 mW, so the row is missed and pending. In the same run the procedure's
NF stays within 0.032 dB of the best code in every sample.

The headroom bench's currents over the same seeds (``signoff sim signoff/rajah_hush.toml headroom --corner tt
--samples 20 -j 2 --out build/runs/headroom_mismatch``) show where the spread comes from. The Design document's
section Matching of the references gives the Pelgrom estimate. At code 15 the supply current is 7.82 mA with a
sigma of 0.374 mA. I2 carries 0.317 mA of it (6.25 %), and M2's ratio to its replica spreads by 4.87 % (6.02 %
at code 0), the replica's reference by 2.83 %, the iref copies into vbp and vpd by 1.73 and 3.06 %, and Mp's
ratio to xp0 by 1.85 %. In the same samples xpc's margin lies between -35 and +5 mV, and the next least is
M2's cascode replica at +5.5 mV (code 0). Every other device keeps 66 mV or more.

Two levers were run on scratch copies of the schematic at tt:

- Without mismatch in xm2r (20 samples) the supply spread at code 15 fell from 4.56 to 2.69 %, so the replica
  is most of it.
- Four or eight 5 um replica fingers at the same 118 uA gave 3.32 and 3.13 % for the ratio against 4.55 % with
  two (60 samples, M2 and M2c without mismatch). The replica's current density falls and M2's gm/I rises with
  it, so area helps only with current.

A replica that brings the ratio to 3 % needs 313 uA at code 15, 0.23 mW more, and the power row then wants the
nominal power at code 15 near 9.4 mW, below today's 9.33 mW plus that 0.23 mW. This pass leaves the circuit
unchanged and the row pending.

Trim range
----------

The DAC's range was not moved in this pass, because the range must be placed after the references and the
replica are sized (their currents set code 0's I2 and the step). The nominal trim run above picks code 14 at
tt with NF 3.51 dB, and the 20 samples pick codes 12 to 15.

Power-down leak at fast_hot_low
-------------------------------

The power-down row was met at the five corners, but at the crossing fast_hot_low (ff, 1.14 V, 85 C, passives
bcs) the power bench on the extracted core gave 7.14 to 13.85 uA over codes 0 and 15 (``signoff sim
crossings/rajah_hush.toml power --corner fast_hot_low --out build/runs/pd_before``).

Cause. With iref at 0 the NMOS mirrors are off, but their off-current is mirrored up. An operating point of
that run's deck with iref at 0 put vbp at 0.99 V, 0.15 V below vdd, so xpb2 and the DAC units leak into vb2,
which sat at 0.194 V. M2 is 42 times its replica, so at a Vgs of 0.197 V it drew about 10 uA from rf_out
through M3 and the injector. The DAC's leak is steered into vb2 at code 15, which made that code the worst.

Fix. Six devices in the bias generator turn the mirrors off when iref is 0:

- xpdn, a 1 um by 0.5 um copy of the iref diode, against the weak pull-up xpdp (0.3 um by 8 um) gives pdn.
- xpds pulls vb2 to ground while pdn is high, so M2 and its replica are off.
- The inverter xpdj and xpdi gives pdb, and xpdv pulls vbp to vdd while pdb is low, so every PMOS mirror is off.

xpdn mirrors the iref diode, so it tracks the diode over process and temperature. An operating point of the
schematic at the five corners and the three crossings (scratch decks, code 15, not in the project) gave the
levels below. The pull-up draws 0.05 to 0.58 uA while iref flows.

=================== ========= ========== ============= ==========
Corner              iref, V   pdn, mV    pull-up, uA   pdn off, V
=================== ========= ========== ============= ==========
tt                  0.530     1.38       0.22          1.200
slow                0.588     0.46       0.06          1.140
fast                0.478     3.27       0.58          1.260
slow_cold           0.580     0.31       0.05          1.140
slow_lowr           0.588     0.46       0.06          1.140
fast_hot_low        0.484     1.93       0.28          1.136
slow_fast_passives  0.588     0.46       0.06          1.140
fast_slow_passives  0.478     3.27       0.58          1.260
=================== ========= ========== ============= ==========

Figures on the extracted core after the fix, supply current with iref at 0, the worst of codes 0 and 15 (power
bench, ``signoff sim crossings/rajah_hush.toml power --corner fast_hot_low,slow_fast_passives,fast_slow_passives
-j 2 --out build/runs/pd_crossings`` and ``signoff sim signoff/rajah_hush.toml power --corner
tt,slow,fast,slow_cold,slow_lowr -j 2 --out build/runs/pd_corners``). The figures before are from the results
table of the last full run and from the run above.

=================== ============ ===========
Corner              Before, uA   After, uA
=================== ============ ===========
tt                  0.399        0.0148
slow                1.047        0.0249
fast                0.0837       0.0109
slow_cold           0.0185       0.00058
slow_lowr           1.047        0.0249
fast_hot_low        13.85        0.530
slow_fast_passives               0.0249
fast_slow_passives               0.0109
=================== ============ ===========

The supply power at code 15 at tt stays at 9.328 mW in the same run. What remains at fast_hot_low is the DAC
units' leak, which xpds now sinks to ground, and the off-current of the devices on vdd.

At tt the servo still wakes within 0.75 us after iref returns, and it swings 0.0044 % past its level after a
step (``signoff sim signoff/rajah_hush.toml servo --corner tt --out build/runs/pd_servo``, extracted core). The
headroom bench names the six devices as in triode or off by design. At tt pdn sits at 1.38 mV and the least
margin is still xpc's -14.3 mV, which stands on the pending list (``signoff sim signoff/rajah_hush.toml headroom
--corner tt --out build/runs/pd_headroom``, extracted core). At slow and fast the least margins are xpc's -142.6 and +36.7 mV as before, and pdn sits at
0.46 and 3.27 mV (``signoff sim signoff/rajah_hush.toml headroom --corner slow,fast -j 2 --out
build/runs/pd_headroom2``). The headroom bench has not been run at slow_cold and slow_lowr with the new devices.

Trim range over the nulls
-------------------------

With the cancelling stage and the input of this pass merged, the nulls lie at code 12.7 at tt, 12.6 at
slow_lowr, 9.6 at fast, 17.5 at slow and 23.0 at slow_cold (cancel bench, predicted code of the circuit), and
S21 at 2.5 GHz is still least at code 0. gm2/gm3 from code 0 to code 15 spans 1.58 at slow_cold, so code 0's
current can rise by about 7 % before trim_span reaches 1.5 (gm2 goes about as I2 to the power 0.7). We tried two
placements on copies of the tree, drawn and extracted (``make netlists core``, then ``signoff sim
signoff/rajah_hush.toml sparam cancel --corner tt,slow,slow_cold,slow_lowr,fast -j 7`` and ``power --corner
tt``):

.. list-table::
   :header-rows: 1

   * - Range
     - I2 at tt, codes 0 / 15, mA
     - S21 code 0, tt / slow / slow_lowr, dB
     - S11 worst, tt / slow_lowr, dB
     - trim_span, least
     - Power at code 15, tt, mW
   * - as merged
     - 2.51 / 5.04
     - 10.46 / 9.91 / 9.77
     - -7.02 / -6.99
     - 1.575 (slow_cold)
     - 9.34
   * - code 0 one step up, same step
     - 2.67 / 5.20
     - 10.64 / 10.10 / 9.96
     - -7.00 / -6.97
     - 1.536 (slow_cold)
     - 9.54
   * - code 0 one step up, step at 0.93 (kept)
     - 2.67 / 5.04
     - 10.64 / 10.10 / 9.96
     - -7.02 / -6.99
     - 1.509 (slow_cold)
     - 9.34

Moving the whole range up raises I2 at code 15 as well, which lowers s and costs S11 at code 15, the worst code
for S11, and it spends 0.2 mW. The kept placement raises code 0's reference (xpb2 3.86 um) and makes the DAC's
diode 1.86 um long against the units' 2 um, so the step falls to 0.93 of its former value and code 15 keeps
5.04 mA. The nulls move by less than 0.2 codes, because code 0's rise and the smaller step cancel near the top
of the range. NF at code 15 at 1 GHz is unchanged (3.44 dB at tt, 4.07 dB at slow_lowr, cancel bench). S21 at
slow now meets 10 dB, and slow_lowr misses by 0.04 dB.

A further step at code 0 would take trim_span at slow_cold below 1.5. The injector at 0.2 um (same W/L, 0.2 dB
more S21 at slow_lowr on a scratch copy, with NF 0.05 dB worse and xg2 7.7 mV in triode at slow, code 15) was
drawn with the parameters of the cancelling stage's layout, and the project's rule check then found a Metal2
wide-metal spacing of 0.15 um (m2_e), so it was not pursued in this pass.

Crossings on the extracted core
-------------------------------

Every bench of the sign-off ran on the extracted core of this tree at the three crossings, without the
mismatch samples (``signoff sim crossings/rajah_hush.toml servo iip3 trim model cancel power sparam stability
headroom --corner fast_hot_low,slow_fast_passives,fast_slow_passives --samples 0 -j 8``). ``make crossings`` as
a whole, which repeats the five corners with the samples and the faults, was not rerun.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - S21, worst code, dB
     - 9.94
     - 9.99
     - 11.33
   * - S11, worst code, dB
     - -6.84
     - -7.05
     - -7.00
   * - NF at 1 GHz, picked code 15, dB
     - 4.35
     - 4.14
     - 2.73
   * - NF 0.3 to 2.5 GHz, dB
     - 5.15
     - 4.97
     - 3.61
   * - least saturation margin, mV
     - -136.9 (xpc)
     - -142.6 (xpc)
     - 36.7
   * - supply power at code 15, mW
     - 9.15
     - 8.36
     - 10.39
   * - power-down, uA
     - 0.53
     - 0.025
     - 0.011

fast_hot_low stays the worst case for the band edge and NF, as on the schematic (S21 9.41 dB and NF 4.28 dB
then). The power-down leak there fell from 13.85 uA to 0.53 uA with the clamps on vb2 and vbp. IIP3 is at
least -7.1 dBm, K at least 3.95, servo_wake at most 0.96 us and trim_span at least 1.51 at the crossings.

Metal1 spacing at the power-down pull-up
----------------------------------------

The first drawing of the power-down pull-up (0.3 um by 8 um) carried its drain's Metal1 stub up to the top of
the finger, 0.14 um below the gate bar's Metal1 and 0.08 um to the side of it. The project's rule check in
``make layout`` does not measure that corner, and the kit's deck in ``signoff run
signoff/rajah_hush_core.toml`` reported M1.b (0.18 um) at (227.98, 81.77) in the core. The stub now ends at the
middle of the finger, and the same run gives no DRC violation.

Servo at the fast, hot, high-supply corner
==========================================

Loss of regulation at ff, 1.26 V, 85 C
--------------------------------------

The corner fast_hot_high (ff, 1.26 V, 85 C, passives bcs) was added to crossings/rajah_hush.toml. On the
previous core (commit af26052, ``signoff sim crossings/rajah_hush.toml cancel headroom trim --corner
fast_hot_high --samples 0``) M3 carried 0.147 mA at code 0 against 0.461 mA that the replica set, i3_flat was
56.7 %, trim_span 0.98, and the trim bench stopped because gm2/gm3 fell with the code ("the corner's own terms
give no constants"). xa2 was 155 mV out of saturation at code 0.

Cause. The OTA's tail sits one pair Vgs below r3, so it follows vdd less M3's Vgs, while the NMOS second stage
xg2 held the OTA's output one Vgs of xg2 above ground. On a fast die, hot and at 1.26 V the tail stood at
0.53 V and the output near 0.59 V, which left xa2 54 mV from drain to source. The OTA's gain collapsed (9.3 dB
of loop gain at code 0) and I3 fell. Operating points of scratch decks over tt, ss and ff, 1.14 and 1.26 V and
-40 and 85 C (schematic with wire loads, typical passives) showed xa2 out of saturation also at tt, 1.26 V,
85 C (6 mV) and ff, 1.14 V, 85 C (27 mV), and I3 4 to 10 % under the replica's value at tt and fast, which
the trim range had been placed around.

PMOS second stage
-----------------

The second stage is now a PMOS, xg2p, whose current a 1:8 mirror (xg2d into xg2) takes out of xinjr. The OTA's
output then sits one Vsg of xg2p below vdd and follows vdd as the tail does (doc/design.rst, Bias and trim).
The stage inverts, so the pair's inputs changed sides. The variants below were tried on the schematic in
scratch copies of the cancelling stage (operating-point grid as above, the servo bench at the five corners,
and a scratch loop-gain deck broken at xg2p's gate, none of them in the project):

- xg2p of 12.8 um by 1 um (one finger) alone kept xa2 at least 89 mV over the grid, but the stage's gm into
  xg2 rose to about twice what xg2 gave, and rf_out swung 15.3 % past its level at fast (7.6 % before).
- Narrower xg2p (6.4 um) brought the swing back to 7 % but left xa2 8 mV at ff, 1.14 V, 85 C.
- A lower tail current (0.3 um by 0.6 um, with a wider xg2p) raised the swing to 21.7 %.
- A source resistor degenerates xg2p at the cost of its drop: 1.6 kohm gave 8.1 % and 56 mV, and 4.7 kohm with
  38.4 um in fingers under 10 um gave the kept point.
- One finger of 38.4 um needed 0.13 V more Vsg than two of 19.2 um, so wide single fingers were dropped.

Noise of the mirror
-------------------

In the trim bench of the schematic (a scratch run at the five corners) nf_band rose from 3.97 to 5.23 dB at tt
and from 3.55 to 5.72 dB at fast, at 0.3 GHz. A noise breakdown at tt, code 15 showed xg2p, xg2d and the
source resistor at 52 to 62 % of the output noise at 0.3 GHz: the mirror multiplies their current noise by
K^2 and the servo does not act there. xcg (0.49 pF) on g2g takes it to 4 to 6 % (3.2 to 4.2 % for xg2 alone
before), at a cost of about 5 degrees of the loop's phase. A larger xcg (1 pF) raised the swing at fast to
19.5 %, and a mirror of 1:4 with a 0.25 pF filter left 13 % of the noise.

Power-down state
----------------

With the PMOS stage the servo bench's power-down operating point converged at slow_cold only through ngspice's
transient fallback, since ota floated and xg2p with it. The previous schematic did the same there, while its
extraction converged. pdb from the bias generator now drives a pull-up xpu that holds ota at vdd in
power-down, so xg2p is off, and the operating point converges at every corner without the fallback. After the
wake ota must come down from vdd on the tail's current, so servo_wake rose from 0.73 to 2.5 us at slow_cold.

I3 at the replica's value
-------------------------

With the servo in regulation I3 sits 1 to 2.5 % above 23 times xn3's current at every corner. With xn3 at
1.5 um I3 rose at tt from 0.431 to 0.465 mA, the null moved from code 12.5 to 15.1 and cancel_typical failed
(16.1 codes). On the extracted core (trim, cancel and sparam benches at the five corners, ``--samples 0``):

=========== ========= ============= ================= ====================== =====================
xn3         I3 at tt  null at tt    NF slow_lowr, dB  S21 slow_lowr, dB      cancel_in_range, min
=========== ========= ============= ================= ====================== =====================
1.5 um      0.465 mA  15.1          4.046             9.970                  -9.01 (slow_cold)
1.4 um      0.433 mA  12.7          4.126             9.938                  -5.15 (slow_cold)
1.45 um     0.449 mA  13.9          4.085             9.954                  -7.09 (slow_cold)
=========== ========= ============= ================= ====================== =====================

1.45 um is kept. Against the previous core the listed misses move by -0.008 dB (S21 at slow_lowr), +0.001 dB
(S11 at slow) and +0.020 dB (NF at slow_lowr), and headroom keeps its least margin. The trim constants of
hush/trim.py were refitted (``make trim-constants``).

Results
-------

``signoff run signoff/rajah_hush.toml`` on this tree gives the README's table. At fast_hot_high (``signoff sim
crossings/rajah_hush.toml ... --corner fast_hot_high,fast_hot_low,slow_fast_passives,fast_slow_passives
--samples 0``, every bench) I3 is 0.448 to 0.456 mA against 0.445 mA from the replica, i3_flat 1.69 %, trim_span
1.51, the loop's swing 5.2 % and xa2 keeps 116 mV. NF at the picked code is 4.21 dB there (4.52 dB at code 0),
S11 -6.94 dB and S21 10.27 dB. The injector is 4 mV in triode at code 15, where rf_out stands at 0.83 V.

Over the same grid of scratch operating points the final schematic keeps xa2 89 mV, the tail 43 mV, xa1
148 mV, the OTA's mirror 213 mV, xg2p 199 mV and xg2d 335 mV, and I3 lies 1.1 to 3.9 % above the replica's
value.
Scratch copies of the headroom deck with the kit's mismatch libraries, 40 seeds on the extracted core, give at
least 62 mV for xa2 at fast_hot_high and 41 mV at fast_hot_low, and 24 mV for the tail at slow_cold.

Power over the mismatch samples
-------------------------------

power_mismatch reads 10.22 mW (two of 20 samples over 10 mW) against 10.02 mW (one) before. The new devices
changed the order of the extraction, so the same seeds draw other dies. A scratch deck of the power bench's
operating point at code 15 on both extractions, 600 seeds each, gives a mean of 9.342 mW and a sigma of
0.324 mW with 11 dies over 10 mW on this core, against 9.366 mW, 0.312 mW and 12 dies on the previous one. The
nominal power rose by 0.015 mW, the current of xg2p.

The trim yield (``python3 scripts/trim_yield.py`` on the model bench at tt and the 20 samples of the same run,
1000 dies, seed 7) is 100 % within 0.3 dB, with a mean excess of 0.030 dB and a largest of 0.113 dB.

Touchstone bench's level search
-------------------------------

``make touchstone`` stopped at fast and slow_lowr with "argument out of range for divide". In ngspice's control
language ``let far = abs(...) > 2e-8`` is a redirection: it wrote a file named 2e-8 and left far true, so the
secant search on port 2's level always took four steps, and on this core two of them met the same current
within six digits. The comparison is now written ``gt``, the search stops once the current is under 20 nA, and
the five Touchstone files are written (port 2 draws -6.9 to 6.4 nA).

Bias generator's own match
==========================

``make layout`` draws the bias generator as a block of its own with M2's replica, while the core draws it
without the replica (bias_generator_core) and draws the replica beside M2. Only the core was matched, so
nothing extracted the block as drawn. ``make core`` now also runs ``signoff extract layout/extract.toml
bias_generator`` against build/xschem/bias_generator.spice; on the previous drawing it failed with pdn joined
to vbc (xpdn's and xpdp's drains and the gates of xpdj, xpdi and xpds on vbc).

Cause. The Metal1-to-Metal3 stack that took vbc up from the replica cascode's gate bar stood at the bar's
height (y 68.64 um), and its Metal2 pad overlapped the pdn track (y 68.4 um, 0.3 um wide). In an operating
point of the block alone at tt (iref 50 uA, vbinj 0.5 V) vbc sat at 0.573 V against 0.911 V in the schematic,
and vb2 at 0.482 V against 0.502 V, since xpds, gated by vbc, pulled on vb2.

Fix. A Metal1 drop on vbc's pin line takes the bar down to a stack 1 um above the vbc track, below the
power-down tracks. The block now matches (29 devices, 9 pins), the block configuration's DRC gives no
violation, and the same operating point gives vbc 0.911 V and vb2 0.502 V, as the schematic does. The
change lies in the replica's branch of the drawing, so the core's GDS and extraction are as before (its
extracted netlist compared line by line with that of the previous drawing).

Layout
======

One Magic Tcl script, ``layout/rajah_hush.tcl``, draws the core. It places the kit's devices from Magic's
sg13g2 generators (sg13_lv_pmos, sg13_lv_nmos, rppd and cap_cmim) and draws every wire, tie, isolbox and pin at
explicit coordinates. Each block is a procedure of the script, written flat as one GDS cell so that Magic makes
implants and cuts once for the whole block, and the core places the five blocks and routes between them. The
sizes that the circuit's tuning may still move (widths, finger and unit counts, the resistors' lengths and the
capacitors' sides) are variables at the top of each procedure.

``make layout`` runs Magic in batch, writes build/layout/CELL.gds for the five blocks and the core, adds
EXTBlock over the rppd resistors (``scripts/extblock.py``, since Magic writes none) and measures LU.b and the
wide-metal spacing with ``scripts/rule_check.py``. ``make core`` then writes the core's schematic netlist and its
extracted netlist (see Extraction), and ``make check`` runs it before the sign-off.

Core
----

.. image:: rajah_hush.png

The core is 360.1 um by 215.6 um (77,646 um2). Cin's four units fill the upper left. The suppression divider
stands right of Cin, with the matching amplifier above it, and the cancelling stage stands right of the
divider with the servo's two capacitors at the right edge. The bias generator and the trim DAC lie along the
bottom, over the supply rails (vss on Metal4, vdd on Metal5). M2's replica is drawn by the core beside M2, in
M2's row and orientation, so the core uses the bias generator without it (cell bias_generator_core).

Node x jumps on TopMetal1 from Cin's top plates to the divider's x bar, a gap of 7 um, and the matching
stage's own TopMetal1 line takes x to Mi's gate and Rf's head. Node a leaves the divider on TopMetal1 at the
height of M2's gate strap and drops to Metal3 at the cancelling stage's edge, 8 um further on. Node y runs on
Metal4 from the amplifier down to the divider's Cf1 line and over the cancelling stage to C3's top plate, so a
and y meet only inside the divider. The amplifier's vss, vdd and vbp run down a channel between Cin and the
divider, and the bias lines run in a channel above the bias generator, each on its own metal. The DAC's ioff
rises on Metal4 from its right end and joins the vbinj line there. pdb runs on Metal3 between the vbinj and
vbc lines from the bias generator to the OTA's pull-up.

====== ========= ================================================
Pin    Layer     Place
====== ========= ================================================
rf_in  Metal5    left edge, on Cin's bottom plates
rf_out TopMetal2 right edge, from the cancelling stage's out bus
trim3  Metal3    lower edge, under the DAC (trim2 to trim0 beside)
iref   Metal2    lower edge, left of the bias generator
vdd    Metal5    right end of the vdd rail
vss    Metal4    right end of the vss rail
====== ========= ================================================

The inner nets that the benches probe, x, y, a and g3, are labelled in the core's cell as well.

Matching stage
--------------

Cin's four units take the upper two rows of a grid of two columns and three rows, so that the amplifier keeps
its place. Their bottom plates (rf_in) are joined on Metal5 and their top plates (x) on TopMetal1. Mi, Rf and Mp stand right of the grid near its top. Mi's sources drop to a
P+ tie below it, its drains rise to a Metal2 bus for y, and its gate bar is x. Rf lies beside Mi with its guard
ring on the same tie. Mp stands above in its well, under an N+ tie on vdd, with its gate bar vbp below it. A
TopMetal1 line from the grid ends over Mi's gate bar and Rf's head, clear of the y bus below it. Mi and Mp are
contacted over half of each finger's width, as M2 is (see Cancelling stage).

Cancelling stage
----------------

rb2 lies along the bottom and its guard ring is M2's substrate tie. M2 has its gate bar (a) below it, strapped
on Metal3. M2c sits over the middle of M2 with each of its sources straight above a drain of M2, joined on
Metal1, and the rest of d2 on a Metal2 bus. The injector's well comes next, with xinjr as a finger of its own width (4.4 um) left
of the injector, then M3 in its isolbox with its sources and the box's P+ tie on out, and at the top C3 with
rb3 beside it. g3 (M3's gate bar, rb3's lower end and C3's bottom plate) is on Metal5.

The servo's capacitors xcc_1 and xcc_2 stand one above the other at the right, with their bottom plates on vss
and their top plates (ota) joined on a TopMetal1 bar at their left. out leaves the injector's drain bus on
TopMetal2 over the 6 um gap between them. The OTA lies under the lower capacitor on the lower metals: the tail,
xn3, the input pair as one two-finger device (xa2 left, xa1 right), xg2d and xg2 with the power-down switch xsw,
and in one well the OTA's mirror as one two-finger device, the pull-up xpu and the second stage xg2p, with M3's
replica in its own isolbox above xn3 and xg2p's source resistor xrg right of the well. rs lies between the
injector and the pair, its left end on out and its right end on xa1's gate. The OTA's ties reach the lower
capacitor's bottom plate straight up.

The pair's left finger (gate r3) has its drain on ota and the right one (gate sense) on dm, so that each gate
keeps its pad and only the drains' tracks changed sides. xsw stands right of xg2 on the same P+ tie, its two
outer strips on vss and its middle strip (g2s) joined to the sources of xg2 and xg2d on Metal2. xg2d's drain
and gate are bridged on Metal1 to xg2's gate bar, which carries g2g up to a Metal3 line right to xg2p's
drains. The ota line runs on Metal2 from the pair past the mirror and xpu to xg2p's gate bar, which rises
clear of its strips. pdb enters on Metal3 below the pair and runs on Metal2 under the tie to xpu's gate. xcg
(18 um by 18 um) stands below the lower capacitor, its bottom plate joined to that capacitor's on vss by
Metal5, and its top plate reaches g2g's Metal3 line through a TopMetal1 tab and a via stack. The switch's gate
bar takes vbc on a Metal3 line that branches from the stage's vbc line below its pin and runs right under the
lower capacitor.

M2, M2c, the injector, xinjr, M3 and the replicas of M2, M2c and M3 are contacted over part of each finger's
width (``diffcov``), half for M2 and M2's replica and 30 % for the devices on out and their replicas. The
drain and source strips then run side by side on Metal1 over that part only, which cuts the coupling between
them. The lost contacts add a few ohm to each finger of the silicided diffusion, which the extraction does not
hold.

M3's 23 fingers of 2.5 um need an isolbox of 15.53 um by 7.59 um and the one-finger replica one of 5.40 um by
6.54 um. The leaf and the extracted netlist carry these drawn sizes.

Bias generator
--------------

The four bypass capacitors stand in a row (cbc, cbp, cbinj, cpd) with their top plates taken up on TopMetal1
tabs. The iref mirror is one row of nine unit fingers under a common gate, whose drains read vpd, vbp, iref,
iref, vbp from the left, so that vbp and iref share a centre. xnt and xnc stand beside it, then M2's replica.
p0, pb2 and pc share one vbp gate bar with their tops aligned, and the vpd diode stands beside them. pdb leaves
its Metal2 track on Metal3 for a pin on the upper edge, between the vb2 line and the PMOS.

Trim DAC
--------

.. image:: trim_dac.png

The 15 units (1 um by 2 um) form a 4 by 4 common-centroid array whose sixteenth place is a dummy, inside a
ring of dummies. Rows run bottom to top.

====== ====== ====== ====== ======
Row    Col 1  Col 2  Col 3  Col 4
====== ====== ====== ====== ======
4      bit 3  bit 2  bit 2  bit 3
3      bit 3  bit 1  dummy  bit 3
2      bit 3  bit 0  bit 1  bit 3
1      bit 3  bit 2  bit 2  bit 3
====== ====== ====== ====== ======

Each dummy has its gate, source and drain on vdd. Rows face each other in pairs across a channel of Metal2
tracks, one row's drains reaching up to them and the other's down, so that a column's two drains never cross.
The four drain nets leave the array on Metal1 verticals for the steering switches, whose off side shares one
Metal2 line (ioff) and whose on side another (iout). Each bit's inverter sits below its switch pair. The PMOS
share one NWell inside a closed ring of N+ ties on vdd, and the inverters' NMOS lie in a closed ring of P+ ties
on vss. Signals cross the rings on Metal2 and Metal3.

====== ========= ===================================
Pin    Layer     Place
====== ========= ===================================
trim3  Metal3    lower edge, under bit 3's inverter
trim2  Metal3    lower edge, under bit 2's inverter
trim1  Metal3    lower edge, under bit 1's inverter
trim0  Metal3    lower edge, under bit 0's inverter
vpd    Metal1    bus left of the array
iout   Metal2    right edge
ioff   Metal3    right end of the off switches' line
vdd    Metal1    N+ tie ring
vss    Metal1    P+ tie ring
====== ========= ===================================

Suppression divider
-------------------

The unit is a cap_cmim of 8.9 um by 8.9 um on an 11 um pitch, in a grid of 5 rows of 7. The procedure takes the
count of Cf2 units from a variable at its top (30 today) and stops if the grid holds another number. Cf1 takes
the top right corner, and the other three corners and the place left of Cf1 stay empty.

Every bottom plate is node a, joined to each neighbour on Metal5, so that the plates' load on the substrate
sits on a rather than on x. Cf2's top plates (x) are strapped on TopMetal1 along every row into a TopMetal1 bar
left of the array, which carries the x pin. Cf1's top plate (y) rises on TopMetal1 past the array and drops to
Metal4 at the upper edge. a leaves on a Metal5 strap from the second row to a TopVia1 at the right edge. The
pins are x (TopMetal1, left), y (Metal4, upper edge, over Cf1) and a (TopMetal1, right edge, second row).

Cf1 sits at the corner because its top plate must leave on TopMetal1, which the x straps fill inside the array.
A single unit against 30 keeps its ratio within the unit's own matching wherever it stands, and the trim takes
up the rest. The array has no dummies. The kit's rules ask for none around a MIM array (they bound only the
total MIM area, MIM.gR), and a dummy on a or on x adds its bottom plate's load to that node.

In the core's extraction (``python3 scripts/net_caps.py build/lvs/rajah_hush_extracted.spice rajah_hush``) x
has 45.5 fF to vss, where the divider's plates used to put 44 fF, and a has 53.4 fF to vss. a's coupling to x
(33.6 fF) lies in parallel with Cf2, and x and y share 2.0 fF.

Results
-------

The kit's DRC was not rerun after Cin lost two plates and the divider's plates were turned, so those rows say
so. DRC and LVS of the blocks come from ``signoff run CONFIG --only drc,lvs`` with a configuration of kind analog
that lists the five blocks against build/xschem. The cancelling stage's schematic leaves its two isolboxes out
there (see Extraction). The core's DRC and pex come from ``signoff run signoff/rajah_hush_core.toml``, its
LVS from ``make core``. After the servo's second stage changed, that block configuration was run on the
cancelling stage and the bias generator alone, and ``signoff run signoff/rajah_hush_core.toml`` on the core
(its DRC passes). The core draws the bias generator without M2's replica (bias_generator_core), so ``make
core`` also matches the block as drawn with the replica against its leaf's netlist (``signoff extract
layout/extract.toml bias_generator``) and fails on any mismatch; the bias generator's LVS row comes from that
run, and its DRC from the block configuration. The rule figures come from ``make layout``.

===================== ========== ===================== ============== ========= =======================
Cell                  Area, um2  LVS                   Kit's DRC      LU.b, um  Least wide-metal space
===================== ========== ===================== ============== ========= =======================
matching_stage        26,355     7 devices, 6 pins     not rerun      5.6       none within reach
suppression_divider   4,853      31 devices, 3 pins    not rerun      no N+     none within reach
cancelling_stage      18,195     25 devices, 11 pins   no violation   13.3      none within reach
trim_dac              769        31 devices, 8 pins    no violation   1.1       0.38 um (Metal1)
bias_generator        10,273     29 devices, 9 pins    no violation   12.7      0.80 um (Metal5)
rajah_hush            77,646     123 devices, 9 pins   no violation   13.3      0.38 um (Metal1)
===================== ========== ===================== ============== ========= =======================

LU.b is the farthest that any N+ area outside a well lies from a substrate tie. No layout breaks LU.b or the
wide-metal spacing. The kit's deck reported nothing for two 0.5 um Metal2 lines 0.23 um apart over 2 um, nor for
two 12 um Metal3 lines 0.5 um apart over 12 um, so the wide-metal spacing rests on ``scripts/rule_check.py``.
``make layout-image`` writes trim_dac.png and rajah_hush.png with ``scripts/layout_png.py``.

Extraction
----------

Magic extracts no device for an isolbox: the isolated P-well under M3 comes out as a net of its own on out, and
the junction that RP4 of the design review puts on rf_out is lost. signoff's pex matches an isolbox in an
extracted netlist against the schematic, but its LVS refuses the isolbox instances of the schematic. ``make
core`` therefore writes build/lvs/rajah_hush.spice (``scripts/core_netlist.py``: spice/rajah_hush.spice without
its estimated wire loads, over the leaves in build/xschem) and a copy without the isolboxes, runs ``signoff
extract layout/extract.toml rajah_hush``, which matches the layout against that copy and fails on any mismatch,
and adds the isolboxes that the layout script drew to Magic's netlist (``scripts/isolbox.py``, which checks
each listed size against the nBuLay shapes in the GDS). The result, build/lvs/rajah_hush_extracted.spice, is
the configuration's extracted netlist.

``python3 scripts/net_caps.py build/lvs/rajah_hush_extracted.spice rajah_hush`` gives the wiring capacitance
below (capacitance only, without the devices' own). The earlier core is the drawing of the circuit's previous
sizes (five Cin plates, two Cf1 and 40 Cf2 units in a ring of dummies on a, a on Metal3 under the divider,
rf_out on Metal5). The estimate is the wire load that spice/rajah_hush.spice carries for the schematic.

======== =========== ========= ============= =========================================================
Net      Earlier, fF Now, fF   Estimate, fF  Largest parts now, fF
======== =========== ========= ============= =========================================================
rf_in    245.8       198.9     192           vss 163.1, x 33.7
x        215.9       116.1     35            vss 45.5, rf_in 33.7, a 33.6, y 2.0
a        186.4       92.0      15            vss 53.4, x 33.6, d2 3.3, y 0.9
y        86.3        46.5      20            vss 30.5, vdd 7.9, g3 2.6, vbp 2.4, x 2.0
rf_out   90.6        42.0      30            vdd 14.5, d2 9.8, vss 7.1, g3 3.2, vbinj 3.2, ota 2.5
g3       21.6        20.3      12            vss 12.4, rf_out 3.2, y 2.6, vdd 1.8
======== =========== ========= ============= =========================================================

Nearly all of rf_in's load is Cin's bottom plates over the substrate, 240 fF with six plates and 163 fF with
four. x's load to vss is now mostly the fringe of Cin's top plates at the grid's outer edge, since the
divider's bottom plates moved to a. Widening Cin's Metal5 beyond its top plates moved that fringe onto rf_in at
a greater cost there, so the plates are as the kit draws them. a's coupling to x lies in parallel with Cf2 and
adds about 1 % to it. a's load to vss is now mostly the divider's bottom plates, with M2's gate wiring. rf_out
also carries the isolbox junction, which the extracted netlist holds as the kit's isolbox model.

On the drawing before these two changes, removing each node's wiring capacitance from the extracted netlist in
turn showed what it cost S21's worst code at tt: x and rf_in together 0.49 dB (and 2.2 dB of S11), rf_out 0.26 dB, y 0.13 dB, a 0.08 dB and d2 0.07 dB.
The 4.4 fF then between x and y alone cost 0.06 dB, since Mi's gain multiplies them.

The sparam bench of ``signoff run signoff/rajah_hush_core.toml`` gives, at the worst trim code over 0.3 to
2.5 GHz, the figures below. The schematic figures come from ``signoff sim signoff/rajah_hush.toml sparam`` at
the same corners, with its estimated wire loads.

=========== ================ ================ =============== ===============
Corner      S21 extracted,   S21 schematic,   S11 extracted,  S11 schematic,
            dB               dB               dB              dB
=========== ================ ================ =============== ===============
tt          9.53             10.18            -6.60           -7.37
slow        8.97                              -6.20
fast        10.10                             -7.09
slow_cold   10.14                             -6.63
slow_lowr   8.84             9.54             -6.55           -7.38
=========== ================ ================ =============== ===============

The earlier core gave 7.73 dB at tt (7.02 dB at slow_lowr) on the previous sizes.

Configuration
-------------

signoff/rajah_hush_core.toml is of kind analog and lists the core alone, with one row (s21_extracted) on the
sparam bench. The locked limits set kind "models", so the configuration cannot include them, and signoff takes a
configuration that includes no locked limits file as one whose limits are its own. It carries the locked file's
five corners. Its planted fault, tests/faults/divider_open.patch, leaves one Cf2 unit's bottom plate without its
straps, and ``make core`` fails on it in Magic's match.

Abstract
--------

``make lef`` reads build/layout/rajah_hush.gds into Magic and writes build/lef/rajah_hush.lef with
``layout/lef.tcl``. The probe labels x, y, a and g3 come back from the GDS as ports, so the script removes them
and stops unless the nine ports of the core remain. The abstract is written hidden: each metal is covered by
obstructions except at the pins, and the integrator sees no inner wiring. It is a CLASS BLOCK of 360.14 um by
215.6 um, and signoff's lef check in ``signoff run signoff/rajah_hush_core.toml`` passes on it (size, nine pins
on their own nets' metal, no metal outside a PIN or OBS).

====== ========= ========= =========
Pin    Direction Use       Layer
====== ========= ========= =========
rf_in  input     analog    Metal5
rf_out output    analog    TopMetal2
trim3  input     signal    Metal3
iref   input     analog    Metal2
vdd    inout     power     Metal5
vss    inout     ground    Metal4
====== ========= ========= =========

trim2 to trim0 are as trim3. The rf_in pin spans Cin's bottom plates on Metal5, which are rf_in itself.

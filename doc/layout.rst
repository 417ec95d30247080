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

The core is 345.6 um by 215.6 um (74,511 um2). Cin's five units and the matching amplifier fill the left. The
suppression divider stands in the middle, drawn upside down so that y leaves it at the top and a at the bottom,
and the cancelling stage is on the right. The bias generator and the trim DAC lie along the bottom, over the
supply rails (vss on Metal4, vdd on Metal5). M2's replica is drawn by the core beside M2, in M2's row and
orientation, so the core uses the bias generator without it (cell bias_generator_core).

Node a leaves the divider's lower edge on TopMetal1 and runs on Metal3 under the divider to M2's gate bar.
Node y runs from the matching stage over the divider's upper edge to C3's top plate, so a and y meet only
inside the divider. x goes straight across the gap from the matching stage to the divider's Metal4 bus. The bias
lines run in a channel above the bias generator, each on its own metal.

====== ========= ================================================
Pin    Layer     Place
====== ========= ================================================
rf_in  Metal5    left edge, on Cin's bottom plates
rf_out Metal5    right edge, from the cancelling stage's out bus
trim3  Metal3    lower edge, under the DAC (trim2 to trim0 beside)
iref   Metal2    lower edge, left of the bias generator
vdd    Metal5    right end of the vdd rail
vss    Metal4    right end of the vss rail
====== ========= ================================================

The inner nets that the benches probe, x, y, a and g3, are labelled in the core's cell as well.

Matching stage
--------------

Cin's units sit in a grid of two columns with their bottom plates (rf_in) joined on Metal5 and their top plates
(x) on TopMetal1. The grid's top right place holds Mi, Rf and Mp. Mi's sources drop to a P+ tie below it, its
drains rise to a Metal2 bus for y, and its gate bar is x. Rf lies beside Mi with its guard ring on the same tie.
Mp stands above in its well, under an N+ tie on vdd, with its gate bar vbp below it.

Cancelling stage
----------------

rb2 lies along the bottom and its guard ring is M2's substrate tie. M2 has its gate bar (a) below it, strapped
on Metal3. M2c sits over the middle of M2 with each of its sources straight above a drain of M2, joined on
Metal1, and the rest of d2 on a Metal2 bus. The injector's well comes next, then M3 in its isolbox with its
sources and the box's P+ tie on out, and at the top C3 with rb3 beside it. g3 (M3's gate bar, rb3's lower end and
C3's bottom plate) is on Metal5. The OTA stands in a column on the right: the tail pair, xn3, the input pair as one
two-finger device (xa1 left, xa2 right) and the mirror likewise, each pair sharing its middle strip, with M3's
replica in its own isolbox above them.

M3's 24 fingers of 2.5 um need an isolbox of 16.04 um by 7.59 um, and the one-finger replica one of 5.40 um by
6.54 um, where the leaf gives 6 um by 8 um and 4 um by 4 um. The extracted netlist carries the drawn sizes.

Bias generator
--------------

The four bypass capacitors stand in a row (cbc, cbp, cbinj, cpd) with their top plates taken up on TopMetal1
tabs. The iref mirror is one row of nine unit fingers under a common gate, whose drains read vpd, vbp, iref,
iref, vbp from the left, so that vbp and iref share a centre. xnt and xnc stand beside it, then M2's replica.
p0, pb2 and pc share one vbp gate bar with their tops aligned, and the vpd diode stands beside them.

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
tracks, one row's drains reaching up to them and the other's down, so that a column's two drains never
cross. The four drain nets leave the array on Metal1 verticals for the steering switches. Each bit's
inverter sits below its switch pair. The PMOS share one NWell inside a closed ring of N+ ties on vdd, and the
inverters' NMOS lie in a closed ring of P+ ties on vss. Signals cross the rings on Metal2 and Metal3.

====== ========= ===================================
Pin    Layer     Place
====== ========= ===================================
trim3  Metal3    lower edge, under bit 3's inverter
trim2  Metal3    lower edge, under bit 2's inverter
trim1  Metal3    lower edge, under bit 1's inverter
trim0  Metal3    lower edge, under bit 0's inverter
vpd    Metal1    bus left of the array
iout   Metal2    right edge
vdd    Metal1    N+ tie ring
vss    Metal1    P+ tie ring
====== ========= ===================================

Suppression divider
-------------------

The unit is a cap_cmim of 8.9 um by 8.9 um on an 11 um pitch. The procedure takes the counts of Cf1 and Cf2
units from two variables at its top (2 and 40 today), picks the smallest grid that holds both groups point
symmetric about its centre, puts Cf1 nearest the centre and any spare places at the corners as dummies, and
rings the grid with dummies. Today's grid is 6 rows of 7 with Cf1 in the middle column.

All top plates are node a, joined on TopMetal1 along every row. Neighbouring bottom plates on the same node
are joined on Metal5. Cf2's plates leave for x on Metal4 at the left, and Cf1's leave for y on a 1 um Metal4
line that runs under the Cf2 plates below them. Each dummy has both plates on a, its bottom plate tied up
through TopVia1 on a tab outside the ring. The pins are x (Metal4, left), y (Metal4, lower edge) and a
(TopMetal1, upper edge).

``signoff extract`` gives these wiring capacitances, which the schematic does not hold. The substrate is
not tied inside the block.

=============== =====
Between         fF
=============== =====
a and substrate 70
a and x         78
x and substrate 49
x and y         7
=============== =====

Results
-------

DRC and LVS of the blocks come from ``signoff run CONFIG --only drc,lvs`` with a configuration of kind analog
that lists the five blocks against build/xschem. The cancelling stage's schematic leaves its two isolboxes out
there (see Extraction). The core's DRC and pex come from ``signoff run signoff/rajah_hush_core.toml``, its
LVS from ``make core``. The rule figures come from ``make layout``.

===================== ========== ===================== ============== ========= =======================
Cell                  Area, um2  LVS                   Kit's DRC      LU.b, um  Least wide-metal space
===================== ========== ===================== ============== ========= =======================
matching_stage        30,903     8 devices, 6 pins     no violation   5.6       none within reach
suppression_divider   9,818      42 devices, 3 pins    no violation   no N+     0.90 um (Metal5)
cancelling_stage      5,538      15 devices, 10 pins   no violation   13.2      0.25 um (Metal1)
trim_dac              769        31 devices, 8 pins    no violation   1.1       0.38 um (Metal1)
bias_generator        10,273     23 devices, 8 pins    no violation   12.7      0.80 um (Metal5)
rajah_hush            74,511     119 devices, 9 pins   no violation   13.2      0.25 um (Metal1)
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
below (capacitance only, without the devices' own). The estimate is the wire load that spice/rajah_hush.spice
carries for the schematic.

======== ========= ============== ===================================================
Net      Total, fF Estimate, fF   Largest parts, fF
======== ========= ============== ===================================================
rf_in    245.8     160            vss 202.4, x 41.4
x        215.9     35             vss 86.4, a 77.6, rf_in 41.4, y 9.3
a        186.4     15             vss 96.5, x 77.6, d2 5.7, y 3.9
y        86.3      20             vss 53.8, vdd 12.4, x 9.3, vbp 4.1
rf_out   90.6      30             vdd 42.8, d2 24.3, vbinj 9.7, vss 5.7
g3       21.6      12             vss 12.5, rf_out 3.7, vdd 2.6, y 2.5
======== ========= ============== ===================================================

Node a couples 3.9 fF to y and nothing to g3. Of the 3.9 fF, 3.8 fF lies inside the divider, where Cf1's y lines
pass under the array, and C3's plates and the core's routes add less than 0.1 fF. Most of a's load to vss and to x
comes from the divider's dummy ring and its top-plate straps. rf_out also carries the isolbox junction, which the
extracted netlist holds as the kit's isolbox model.

On the extracted core, S21's worst code over the band is 7.73 dB at tt (7.04 slow, 8.46 fast, 8.03 slow_cold and
7.02 slow_lowr), against 9.58 dB at tt on the same schematic without wire loads.

Configuration
-------------

signoff/rajah_hush_core.toml is of kind analog and lists the core alone, with one row (s21_extracted) on the
sparam bench. The locked limits set kind "models", so the configuration cannot include them, and signoff takes a
configuration that includes no locked limits file as one whose limits are its own. It carries the locked file's
five corners. Its planted fault, tests/faults/divider_open.patch, leaves one Cf2 unit's bottom plate without its
straps, and ``make core`` fails on it in Magic's match.

Layout
======

One Magic Tcl script, ``layout/rajah_hush.tcl``, draws the core block by block. It places the kit's devices
from Magic's sg13g2 generators (sg13_lv_pmos, sg13_lv_nmos and cap_cmim) and draws every wire, tie and pin at
explicit coordinates. Each block is a procedure of the script and is written flat, as one GDS cell, so that
Magic makes implants and cuts once for the whole block. ``make layout`` runs Magic in batch, writes
build/layout/BLOCK.gds and measures LU.b and the wide-metal spacing on each block with
``scripts/rule_check.py``. The trim DAC and the suppression divider are drawn. The matching stage, the
cancelling stage, the bias generator and the core's top level are not.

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

DRC and LVS come from ``signoff run CONFIG --only drc,lvs`` with a configuration of kind analog that lists
the two blocks. The rule figures come from ``make layout``.

=========================================== ====================== ======================
Figure                                      trim_dac               suppression_divider
=========================================== ====================== ======================
Kit's KLayout DRC deck, one thread          no violation           no violation
LVS against leaves/                         31 devices, 8 pins     42 devices, 3 pins
Area, um2                                   769                    9818
LU.b, farthest N+ from a tie, um            1.06                   no N+ area
Least space beside a wide line, um          0.38 (Metal1)          0.90 (Metal5, over 10 um)
Violations of LU.b and wide-metal spacing   0                      0
=========================================== ====================== ======================

The kit's deck reported nothing for two 0.5 um Metal2 lines 0.23 um apart over 2 um, nor for two 12 um
Metal3 lines 0.5 um apart over 12 um, so the wide-metal spacing rests on ``scripts/rule_check.py``.
``make layout-image`` writes trim_dac.png from the GDS with ``scripts/layout_png.py``.

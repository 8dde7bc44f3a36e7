.. ----------------------------------------------------------------------------
.. layout.rst   how the cell layouts are drawn
.. ----------------------------------------------------------------------------

==============
Cell layouts
==============

1. Drawing
==========

Every layout is written by a Magic Tcl script beside it,
``cells/CELL/CELL.tcl``, which saves ``cells/CELL/CELL.mag``. The script is
run from any folder as follows.

.. code-block:: sh

   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/CELL/CELL.tcl

The script lists the cell's transistors as columns from left to right, and
``magic/draw.tcl`` places them on the row of ``magic/template.tcl``. A gate
column carries one nMOS in the lower row and one pMOS in the upper row, on
one poly line when both take the same net, or on two halves with their own
contacts when they do not. A contact column names the net of each row's
diffusion. The cell is as wide as its columns need, rounded up to whole
0.48 um sites, with the columns centred. Wiring is drawn afterwards with
named coordinates, on GatPoly and Metal1 alone. Metal1 straps join a
column's two contacts through the gap between the rows, and gate contacts
sit in that gap. Where two nets must cross, one of them crosses in GatPoly:
a gate's poly runs on in the gap, or a strap is broken into two Metal1 stubs
on poly contacts with poly between them. Two more Metal1 tracks run over
the rows, at y = 0.40 to 0.56 um under the nMOS row and y = 3.18 to 3.34 um
over the pMOS row, past contacts whose single cut sits at the far edge of
their diffusion. The lower one is kept under 1 um long, because past that
run M1.e asks for 0.22 um from the rail. No GatPoly wire is longer than
5 um, because the kit's Magic extraction gives GatPoly no resistance.

The GDS and LEF views carry port labels alone. ``magic/build.tcl`` erases
the label of an inner net (xi of arc_xnx2_1, which the fault generator
finds by name) before it writes them, because a block's lvs takes any
label of a placed cell's GDS for a pin.

2. Row geometry
===============

The rules below fix the device rows. They come from the kit's design rules
and from Magic's and KLayout's DRC on these cells.

============================== ========== =====================================
Item                           Value/um   Reason
============================== ========== =====================================
nMOS diffusion, bottom edge    0.48       0.30 from a gate to the tie's pSD
pMOS diffusion, top edge       3.30       0.30 of pSD around the gate
contact to gate                0.11       Cnt.f
source and drain past a gate   0.23       Act.c, also where a neighbour is narrower
pad to pad of one split gate   0.48       poly pads of 0.30 with 0.18 between
pad beside a strap             0.34       pad metal 0.16 with 0.18 to the strap
via beside a strap             0.365      via landing 0.21 with 0.18 to the strap
============================== ========== =====================================

A contact column is drawn as wide as the narrower of its two devices, so
that the wider device's diffusion steps back at the cut and stays 0.07 um
from the narrower gate's poly (Gat.d). Where the step would take contacts
from an output device, the column's cut count is capped instead, which
keeps the gap tracks clear. Lone pads and via landings are grown to the
0.09 um2 of Metal1 that M1.d asks for.

3. pSD band
===========

The kit's cells carry a pSD band over the whole pMOS row, from
x = -0.07 to W + 0.07 um and y = 1.76 to 3.60 um. Without it two cells
placed side by side fail pSD.b in the gap between their grown implants.
This Magic (8.3.629) saves a MASKHINTS_PSD property set by ``property`` as
an empty string, so ``end_cell`` in ``magic/draw.tcl`` writes the line into
the saved file, in the file's own units (5 nm under ``magscale 1 2``).
Magic reads the value back when it loads the cell, and ``gds write`` then
draws the band.

4. Cells
========

The figures below are from ``signoff run signoff/arithcells.toml`` on
2026-12-23 (the lvs check's area figure). The kit's cells are those of
sg13g2_stdcell.

============== ======= ========= ============================================
Cell           Sites   Area/um2  Kit's nearest
============== ======= ========= ============================================
arc_xor2_1     11      19.96     sg13g2_xor2_1, 8 sites, 14.52 um2
arc_xnx2_1     18      32.66     sg13g2_xor2_1 and sg13g2_xnor2_1, 29.03 um2
arc_mx2i_1     11      19.96     sg13g2_mux2_1, 10 sites, 18.14 um2
arc_cmp42_1    48      87.09     four sg13g2_xor2_1 and two sg13g2_mux2_1, 94.35 um2
============== ======= ========= ============================================

arc_xor2_1 and arc_mx2i_1 are one script, ``magic/passpair.tcl``. From
left to right they hold the output inverter, the select inverter on the
same supply column, the pass pair, and the two data inverters. The pass
pair's rows are crossed: its left column carries the low data net in the
nMOS row and the high one in the pMOS row, its right column the other way
round, so both pass gates are whole poly lines. The low net runs on the
track under the nMOS row and rises beside the right column, and the high
net runs on the track over the pMOS row to its inverter. The gate of the
select complement is split round the select's poly, which runs from the
pass gate under the node's strap to the select inverter. The select
inverter's output joins its two contacts through a poly section, which the
node's Metal1 crosses on its way to the output inverter. In arc_xor2_1 the
low net reaches the buffer's gate by a poly hop under the high strap. In
arc_mx2i_1 the high strap itself has a poly section, which the low net
crosses in Metal1 to its inverter, with A1 under it and A0 over it. One
spacer of 0.20 um beside the pass pair makes room for the select's poly
and the node's Metal1 to turn down past the split gate's pads.

The longest poly wire outside a gate is the select's, 2.48 um by the
script's coordinates (1.00 um through the pass pair, a 0.68 um turn and
0.80 um to the select inverter). The other poly sections are 0.68 to
0.82 um.

arc_xnx2_1 holds, from left to right, the B inverter and buffer on one
supply column, the A inverter, the four pass devices, the two pull-ups and
the output inverters on one supply column. The pass devices form one nMOS
chain (xi, A, bn, an, xni, A, bb, an, xi) with no pMOS over it, so the
empty pMOS row carries the A, bb, bn, an and xni lines in poly and Metal1,
and xi runs on the track over the pMOS row, 0.22 um from the rail, between
the chain's two xi contacts. The gate of the A inverter is split, so that
the bb and bn lines pass between its two pads. The first pull-up shares
the chain's last xi contact. xni reaches the X inverter in poly under the
XN strap, and xi reaches the XN inverter in poly from the second pull-up's
gate. Spacers of 0.48, 0.13 and 0.07 um make room for pads, so the cell
takes 18 sites where it took 15 with Metal2. Its longest poly wire is
xni's, about 3.9 um by the script's coordinates.

arc_cmp42_1 runs, from left to right, the CO output
inverter and the X1 inverter on one supply column, the CO pass pair,
module 1 for X1 and X2 with the X2 inverter and buffer, module 1 for
X1^X2 and X3^X4, the X3 inverter, the X4 inverter and buffer with module 1
for X3 and X4, the C pass pair, the CI and C inverters on one supply
column, and the S pass pair and inverter. It is still wired on Metal2 and
Metal3 and is redrawn in its own issue. The inter-block nets run on
seven Metal2 tracks, t1 to t7 at y = 0.62 to 3.08 um and 0.41 um apart,
all clear of the rail bands of section 5.2. Two nets that must pass a Metal2
wire on their own track take Metal3: xb along t1 under the x4b wire, and
xd along t7 over the xdn wire. A contact column with a contact on one side
only carries its Metal1 across the row to any track, and two gate
contacts rise in Metal1 to theirs, so no Metal2 wire crosses another.

5. Pin access and rail bands
============================

A cell is placed in blocks that are built with the ORFS platform's own
``pdn.tcl`` and ``make_tracks.tcl``. Its pins must therefore be reachable
on the platform's tracks at every placement, and nothing of it above
Metal1 may meet the via stacks that the platform's stripes drop onto the
rails.

5.1 Pin access
--------------

The LEF views are written by ``lef write -pinonly``, so every inner shape
stands in them as drawn and a pin is exactly the area of its labels. In
arc_xor2_1, arc_xnx2_1 and arc_mx2i_1 nothing lies above Metal1, and every
signal pin is a Metal1 shape that holds a Via1 landing of 0.21 x 0.29 um
(the 0.19 um cut with the tech LEF's enclosure), so a router reaches each
pin from the Metal2 tracks over the cell. Their outputs are straps 0.21 um
wide from row to row. arc_cmp42_1 is still wired in Metal2, where most of
its inputs lie under a Metal2 wire of their own cell and hold Metal2 of
their own net, which a router reaches from above with a Via2. Its pins that
hold Metal2 are listed in the following table.

============ ====== ============================================================
Cell         Pin    Metal2 in the pin
============ ====== ============================================================
arc_cmp42_1  X1     the X1 wire to the module 1 gates
arc_cmp42_1  X2, X4 a pad on its own Via1, from track t2 to t3 over the inverter
                    and on along t2 to the left, out of the Metal3 hop
arc_cmp42_1  X3, CI the wire of the input to its gates
============ ====== ============================================================

Over the X2 and X4
inverters of arc_cmp42_1 the wire on t3 (x1n and x3n) hops on Metal3 for
1.1 um, down to t1 over X2 and up to t5 over X4, so that the input has t3
to itself. The hop's Metal3 walls in the pad on three sides, and in a
routed mult8 the router shorted X4 to the cell's own x4b and xb wires
under it, so each pad runs on along t2 past the hop, where a Via2 meets
open Metal3. The nc wire of arc_cmp42_1 climbs to t3 before the C strap, so
a Via1 fits on the strap's lower end at any offset. A Magic label whose box
takes in a via cut is shrunk to a via-free part of the metal, so some
Metal1 pin shapes are small. The Metal2 of the same pin is the one a
router uses.

With the platform's tracks (Metal2 and Metal4 at 0.42 um, Metal1 and
Metal3 at 0.48 um) a cell sits at one of seven x offsets against the
Metal2 tracks, because seven sites are eight Metal2 pitches, and at one of
eight row positions against the Metal3 tracks, because eight rows are 63
Metal3 pitches. ``make pin-access`` runs OpenROAD's ``pin_access`` on every
committed LEF view at all seven offsets, eight rows and four orientations
(R0, MY, MX and R180, 224 placements a cell) and writes
``runs/pin_access.txt``. ``tests/test_pin_access_report.tcl`` fails when
that report is stale against the views, the platform or OpenROAD, or lists
a miss, and ``tests/test_pin_access.tcl`` runs R0 and MX at offset 0 live on
every view, with its known cases. The report was written again on
2026-12-23 from the views of commit 4c2211a, in 271 s on 8 cores (36 CPU
minutes), and found an access point for every pin of the four cells at all
224 placements. The view of arc_cmp42_1
at 3046725 missed C at 128 of 224 placements, R0 and MX at offsets 0, 3, 4
and 6 and MY and R180 at offsets 1, 2, 4 and 5, in every row.

5.2 Rail bands
--------------

The platform's stripes drop TopMetal1 to Metal1 via stacks onto every rail
they cross, with pads on Metal2 to Metal5 0.44 um wide. No shape of a cell
above Metal1 lies within y = -0.22 to 0.22 um or 3.56 to 4.00 um, nor
within 0.24 um of them (the Metal2 and Metal3 spacing beside such a pad),
so every such shape lies between y = 0.46 and 3.32 um. arc_cmp42_1 keeps
its Metal2 on tracks t1 to t7 and its Metal3 on t1, t5 and t7, in its
48 sites. ``tests/test_layers.py`` reads every committed LEF (pin and
obstruction shapes) and every built GDS and fails on a shape above Metal1
inside a band or its spacing. The view of arc_cmp42_1 at 3046725 fails it
with 12 shapes, Metal2 and Metal3 down to y = 0.11 um and Metal2 up to
3.59 um.

5.3 Layers
----------

``tests/test_layers.py`` also fails on any shape above Metal1 beyond a
cell's Metal2 budget of architecture section 3, which is none for every
cell but arc_cmp42_1, and on a signal pin whose merged Metal1 shape holds
no 0.21 x 0.29 um landing in either orientation. It reads pins from the
LEF's PIN shapes and from the GDS's Metal1 pin shapes (8/2) with their
labels (8/25). Its cases in ``tests/cases/layers/`` include a Metal2 bar
0.01 um tall, a pin 0.01 um short of a landing, an L-shaped pin whose arms
are each too narrow, and one whose landing lies only across its corner,
which passes. The compressor's part, ``tests/test_layers_cmp42.py``, is a
listed miss until the compressor's redraw: its view has 65 shapes above
Metal1 and no pin with a landing.


.. ----------------------------------------------------------------------------
.. compare.rst   cells against the kit's nearest equivalents
.. ----------------------------------------------------------------------------

=========================
Comparison with the kit
=========================

1. Method
=========

``tclsh arith.tcl compare CELL KIT`` runs one bench on a project cell and on
the kit's nearest equivalent, at the same corner, input transition and load.
Both sides are simulated from the netlists that ``signoff extract`` writes in
``build/extracted/``, with the kit's ``cornerMOSlv.lib``, as the
characteriser does (``doc/char.rst``). Each side is one ngspice process on
one thread, in its own folder under ``build/compare/CELL_vs_KIT_CORNER/``.

Every input pin is pulsed up and then down in every state of the other
inputs, so every arc is measured for both input edges. The transients are
stepped by ``alterparam`` in one process, followed by one operating point
for each input state. Every output carries the same load. The time step
and edge windows are those of the characteriser's plan, with each window
doubled because the kit's output stages are up to twice as slow as the
project's. A run fails when an output does not settle within 1 % of its
new rail in its window.

The figures below are reported for each side.

============================ ==== =============================================
Figure                       Unit Definition
============================ ==== =============================================
area                         um2  LEF SIZE, or the sum over a netlist's kit instances
delay                        ns   worst 50 % to 50 % delay over arcs, with its pin, edge and state
slew                         ns   worst 20 to 80 % output transition over arcs
energy mean                  fJ   mean over input edges of the internal energy per output transition
energy max                   fJ   largest internal energy per output transition, with its edge
leakage                      pW   mean supply power over input states
============================ ==== =============================================

The internal energy of an edge is that of the characteriser: the supply's
energy over the edge's window, less leakage and less C VDD (V_end - V_start)
for every load that the edge charges. It is divided by the number of
outputs that the edge switches, so that cells with two outputs compare per
output transition. An edge that switches no output is left out of both
energy figures. Project cells take their area from ``views/lef/CELL.lef``
and kit cells from the kit's ``sg13g2_stdcell.lef``.

2. Kit side
===========

KIT names a kit cell or a netlist of kit cells (any ``.spice`` path). A kit
cell's pins come from its extracted netlist and its functions from the kit's
typical Liberty. A netlist's function comes from ``functions.tcl`` in its
own folder, an entry in the form of ``cells/cells.tcl`` named as the
subcircuit. Its kit instances are included from ``build/extracted/`` and
their sizes are added for the area. The kit cells' netlists are written by
``signoff extract signoff/arithcells.toml sg13g2_xor2_1 sg13g2_xnor2_1
sg13g2_mux2_1``.

The netlists in ``compare/`` are listed below.

=========================== ========================================== =========
Netlist                     Instances                                  Area, um2
=========================== ========================================== =========
``compare/kit_xnx2.spice``  sg13g2_xor2_1 (X) and sg13g2_xnor2_1 (XN)  29.03
``compare/kit_cmp42.spice`` four sg13g2_xor2_1 and two sg13g2_mux2_1   94.35
=========================== ========================================== =========

Outputs are paired by position, the cell's in the order of
``cells/cells.tcl`` and the kit's in its subcircuit's port order or its
table's order. Delay and slew are taken over arcs to paired outputs only,
and each pair gets rows of its own when there are two or more. An explicit
pairing is given with ``-map CELL=KIT,...``, which is required where the
output counts differ.

3. Command and files
====================

The command takes the options below.

=================== =========== =============================================
Option              Default     Meaning
=================== =========== =============================================
``-corner C``       tt          corner of ``arith.tcl char``: tt, ss, ff, sf, fs
``-slew NS``        0.0966      input transition, ns, 20 to 80 %
``-load PF``        0.0234      load on every output, pF
``-map A=B,...``    by position cell output A paired with kit output B
=================== =========== =============================================

It prints the table, with the ratio cell / kit for each figure, and writes
the same rows to ``build/compare/CELL_vs_KIT_CORNER.csv``, where KIT is a
netlist's subcircuit name. An unknown cell, kit cell or corner, a missing
netlist or a failed measurement ends in one error line and exit status 1,
and no CSV is written. ``tests/test_compare.tcl`` checks the areas against
the LEF, the arc_xor2_1 delay against its tt Liberty, the energy of a
buffer of ideal switches against C VDD^2 and the failing inputs.

4. Results
==========

The ratios below are cell / kit at tt, 0.0966 ns and 0.0234 pF, from
``tclsh arith.tcl compare arc_xor2_1 sg13g2_xor2_1``,
``tclsh arith.tcl compare arc_xnx2_1 compare/kit_xnx2.spice``,
``tclsh arith.tcl compare arc_mx2i_1 sg13g2_mux2_1`` and
``tclsh arith.tcl compare arc_cmp42_1 compare/kit_cmp42.spice``, run on
2026-12-23 on the cells of commit 4864d1f, where the three module cells
are drawn on GatPoly and Metal1 alone.

=========== ============================== ===== ===== =========== ========== ===========
Cell        Kit                            Area  Delay Energy mean Energy max Run
=========== ============================== ===== ===== =========== ========== ===========
arc_xor2_1  sg13g2_xor2_1                  1.375 1.135 2.024       1.297      2026-12-23
arc_xnx2_1  sg13g2_xor2_1 + sg13g2_xnor2_1 1.125 1.490 1.880       1.121      2026-12-23
arc_mx2i_1  sg13g2_mux2_1                  1.100 0.912 0.897       0.786      2026-12-23
arc_cmp42_1 ``compare/kit_cmp42.spice``    0.923 1.709 1.299       1.147      2026-12-23
=========== ============================== ===== ===== =========== ========== ===========

The absolute figures of the same runs are given below.

=========================== ========== ============= ========== ========= ========== =============
Figure                      arc_xor2_1 sg13g2_xor2_1 arc_xnx2_1 kit_xnx2  arc_mx2i_1 sg13g2_mux2_1
=========================== ========== ============= ========== ========= ========== =============
area, um2                   19.96      14.52         32.66      29.03     19.96      18.14
delay, ps                   264        232           346        232       216        237
slew, ps                    110        217           116        220       109        108
energy mean, fJ             11.31      5.59          10.49      5.58      8.84       9.86
energy max, fJ              14.50      11.18         11.55      10.30     13.68      17.40
leakage, pW                 201        132           251        271       172        186
=========================== ========== ============= ========== ========= ========== =============

The redraw on Metal1 made every module cell larger. Against the runs of
2026-12-22, which had the cells wired in Metal2, arc_xor2_1 grew from 10 to
11 sites and its delay from 253 to 264 ps, arc_mx2i_1 from 10 to 11 sites
and from 0.875 to 0.912 of the kit's delay, and arc_xnx2_1 from 15 to 18
sites, which takes it from 0.938 to 1.125 of the kit's area, while its
delay went from 359 to 346 ps. Mean energy per output transition rose by
5 % in arc_xor2_1 and arc_mx2i_1 and fell by 4 % in arc_xnx2_1.

The compressor is unchanged. Its absolute figures are 87.09 against
94.35 um2, 935 against 547 ps (X1 to S), 32.2 against 24.8 fJ mean energy
per output transition and 660 against 997 pW leakage. Its worst path
passes the X2 inverter and buffer, two pass-transistor modules whose high
levels are restored by 0.30 um pull-ups, a transmission gate and the output
inverter, and the kit's equivalent is faster at 1.2 V.

The project cells are slower at this point because every input drives
gates only, which adds an inverter to each path. Their output transitions
are about half the kit's. The arc_xor2_1 delay equals the non_unate entry
of its tt Liberty at the same point (263.6 ps), as tests/test_compare.tcl
checks.

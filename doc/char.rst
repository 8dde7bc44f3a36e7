.. ----------------------------------------------------------------------------
.. char.rst   characterisation of the cells
.. ----------------------------------------------------------------------------

==================
Characterisation
==================

1. Method
=========

The Liberty files are made from ngspice runs on the netlist that
``signoff extract`` writes for each cell (``build/extracted/CELL.spice``),
which is the netlist the sign-off's arcs check simulates again. Every run
loads the kit's ``cornerMOSlv.lib`` at one corner, runs on one thread and
has its own folder under ``build/char/CORNER/CELL/JOB/``.

A job is one input pin with one state of the other inputs. The pin pulses
up and then down, so one transient gives both edges of every output, and
the 25 points of the grid are stepped by ``alterparam`` in one ngspice
process, so the process start is paid once a job. A further job a cell
finds the leakage of every input state from an operating point. Make
spreads the jobs over the cores.

The grid spans the kit's own 7 x 7 grid with 5 x 5 points.

============================= =================================================
Axis                          Points
============================= =================================================
input transition, ns          0.0186, 0.0966, 0.3294, 1.263, 2.5074
output load, pF               0.001, 0.0234, 0.0648, 0.18, 0.3
============================= =================================================

Delays are taken from 50 % to 50 % of the supply and transitions from 20 to
80 %, as in the kit's Liberty. The input is a straight ramp whose full swing
takes the transition over 0.6. Every output carries the same load. Each edge
has a window long enough for every output to settle within 1 % of its new
rail, and a run fails when one does not. The maximum time step of a point is
a tenth of the output transition expected at its load, between 1 and 50 ps.

2. Tables
=========

The two-input cells follow the kit's sg13g2_xor2_1. Each pin and output has
a positive_unate and a negative_unate group, each with the ``when`` of its
state, and a non_unate group without ``when`` that holds the pointwise
maximum of both states. Cells of three or more inputs get one group a pin
and output, with the pointwise maximum over the swept states.

For such a cell one job a pin first runs every state of the other inputs
at three points, the centre of the grid and both 1 fF corners, because the
slowest state moves across the grid. It then sweeps the whole grid for each
state that is slowest at one of those points in some delay, transition or
set energy. A state is left out where one already chosen lies within 1 ps
and 2 % (delays and transitions) or 0.1 fJ and 5 % (energies) of the
slowest, which is inside the arcs check's 5 % or 2 ps and its factor of
1.35 on energy. At tt this sweeps 7, 5, 6, 4 and 3 of the 16 states of
the compressor's pins X1, X2, X3, X4 and CI.

The internal energy of an edge is the supply's energy from the edge's start
to the settling point, less leakage over that time and less C VDD (V_end -
V_start) for every load that the edge charges. The energy is divided among
the outputs that the edge switches, so that the tables of one edge add up to
one measured edge. An A or B edge of arc_xnx2_1 switches X and XN in every
state, so each of the two tables holds half of it and needs no ``when``. An
X1 edge of arc_cmp42_1 switches S alone, S and C, S and CO, or all three,
so each output's internal_power for X1 has a ``when`` for each of those
sets, naming every state that switches it.

Pin capacitance is the charge drawn from the input's source over an edge,
divided by the supply, at 0.0966 ns and 0.0234 pF, the largest over states.
Leakage is listed for every input state and averaged for
cell_leakage_power.

3. Commands and files
=====================

The commands below make the Liberty files.

================================= ===========================================
Command                           Writes
================================= ===========================================
``make lib``                      ``views/lib/arithcells_typ_1p20V_25C.lib`` and ``views/lib/arithcells_slow_1p08V_125C.lib``
``make corners``                  ``views/lib/arithcells_fast_1p32V_m40C.lib``, ``arithcells_sf_1p20V_25C.lib`` and ``arithcells_fs_1p20V_25C.lib``
``tclsh arith.tcl char CELL -corner C``   ``build/char/C/CELL.lib``, one cell at one corner
================================= ===========================================

CI makes the tt and ss files, and the sign-off's rebuilt check compares them
with the committed ones. The ff, sf and fs files are committed from
``make corners``. Each file's header records one SHA-256 over everything it
was made from: the extracted netlists without comment lines, the
characteriser's sources, ``cells/cells.tcl``, the corner's settings, the
kit's model files and the ngspice version. ``tests/test_corners.tcl``
recomputes it and fails, asking for ``make corners``, on any difference.

4. Cost
=======

The characteriser writes each cell's runs, simulated time and CPU time to
``build/char/cost.txt``, and CI prints them. The figures below are from
``make lib`` on 2026-12-22 on 8 cores. The budget is 20 core minutes a
corner for the whole library, and the four cells take 11.2 minutes at tt
and 9.3 at ss.

====== ============= ====== ================ ============
Corner Cell          Runs   Simulated, ns    CPU, s
====== ============= ====== ================ ============
tt     arc_xor2_1    104    851              13.8
tt     arc_xnx2_1    104    851              20.3
tt     arc_mx2i_1    344    2773             48.9
tt     arc_cmp42_1   897    7890             589.1
ss     arc_xor2_1    104    1148             9.2
ss     arc_xnx2_1    104    1148             10.9
ss     arc_mx2i_1    344    3697             30.7
ss     arc_cmp42_1   872    10397            506.9
====== ============= ====== ================ ============

``make corners`` took 8 to 10 minutes of CPU a corner for the compressor.
A second compressor of the same size would take the library to about 21
minutes at tt, so arc_cmp42_2 must share or shorten sweeps, as the pending
list records.

5. Delay beside the kit
=======================

The table gives the non_unate A to X delay at 0.0966 ns and 0.0234 pF from
the committed files and from the kit's sg13g2_stdcell Liberty of the same
corner. The arithcells cells are slower because every input drives gates
only, which adds an inverter to the path.

====== ===================== ===================== =====================
Corner sg13g2_xor2_1 r/f, ps arc_xor2_1 r/f, ps    arc_xnx2_1 r/f, ps
====== ===================== ===================== =====================
tt     224 / 176             251 / 253             260 / 320
ss     331 / 264             385 / 390             397 / 505
ff     151 / 129             171 / 173             181 / 215
====== ===================== ===================== =====================

The sign-off's arcs check re-simulated the tt, ss and ff files of the four
cells and passed 704 of 704 items (``signoff run signoff/arithcells.toml``,
2026-12-22).

.. ----------------------------------------------------------------------------
.. mult8.rst   the mult8 multiplier block, stage 1
.. ----------------------------------------------------------------------------

========================
mult8 multiplier block
========================

1. Design
=========

``mult8`` is an unsigned 8x8 multiplier built from the four central cells
(``arc_xor2_1``, ``arc_xnx2_1``, ``arc_mx2i_1`` and ``arc_cmp42_1``) and
kit cells alone. The operands are registered on the rising edge of
``clk``, the tree ``mult8_hybrid`` forms their product, and the product
is registered on the next rising edge, so ``p`` holds the product of the
operands sampled at the previous rising edge. The parity of ``p`` is
registered one edge later still. Every register is an ``sg13g2_dfrbpq_1``.

The ports are listed in the following table.

====== ===== ========= ================================================
Port   Width Direction Function
====== ===== ========= ================================================
clk    1     input     clock
rst_n  1     input     asynchronous reset of every register, active low
a, b   8     input     operands
p      16    output    registered product
parity 1     output    exclusive OR of the bits of ``p``, one edge later
====== ===== ========= ================================================

``tclsh tcl/mult.tcl -design hybrid -to DIR`` writes both modules to
``DIR/mult8.v`` and prints the cell counts. ``DIR`` defaults to
``build/mult8``. Any design other than ``hybrid`` is refused with a one-line
error until the cells of the t28 and kit trees exist.

2. Structure
============

2.1 Tree
--------

Sixty-four ``sg13g2_and2_1`` form the partial products, where row j holds
``a & b[j]`` shifted left by j. Level 1 reduces rows 0 to 3 and rows 4 to
7 with one chain of compressors each, and level 2 reduces the four rows
left with a third chain. In a chain the CO of every compressor is the CI
of the compressor in the next column, and its C goes to the next column
as an ordinary bit.

A chain starts in the first column that holds five bits, taking the fifth
as its CI. It ends in the first column that holds fewer than four bits
besides the chain's CO, and the CO then counts as an ordinary bit there.
Outside a chain, a column with three or four bits gets one or two half
adders (``arc_xor2_1`` and ``sg13g2_and2_1``), and a column with one or
two bits passes unchanged. Every chain opens on the carry of such a half
adder, because the column where it starts holds exactly four bits of its
own. No compressor input is tied to a constant, and the block has no tie
cells.

The bits of each column at each step are given in the following table.

========================= = = = = = = = = = = == == == == == ==
Column                    0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
========================= = = = = = = = = = = == == == == == ==
partial products          1 2 3 4 5 6 7 8 7 6 5  4  3  2  1  0
rows 0 to 3               1 2 3 4 4 4 4 4 3 2 1  0  0  0  0  0
rows 0 to 3 after level 1 1 2 2 1 2 2 2 2 1 2 2  1  0  0  0  0
rows 4 to 7               0 0 0 0 1 2 3 4 4 4 4  4  3  2  1  0
rows 4 to 7 after level 1 0 0 0 0 1 2 2 1 2 2 2  2  1  2  2  1
into level 2              1 2 2 1 3 4 4 3 3 4 4  3  1  2  2  1
after level 2             1 2 2 1 2 1 2 1 1 2 2  1  2  2  2  2
========================= = = = = = = = = = = == == == == == ==

The compressors and half adders of each chain are listed in the following
table.

======= ============= ======= =========== ===================
Level   Input         Columns Compressors Half-adder columns
======= ============= ======= =========== ===================
1       rows 0 to 3   3 to 8  6           2, 9, 9, 10
1       rows 4 to 7   7 to 12 6           6, 13, 13, 14
2       level 1       5 to 11 7           4, 12, 13, 14
======= ============= ======= =========== ===================

2.2 Final adder
---------------

The final adder is a ripple-carry adder over the two rows that level 2
leaves. A column with two bits and a carry forms p = A ^ B with
``arc_xnx2_1`` (X), the sum p ^ CI with ``arc_xor2_1`` and the carry
p ? CI : A with ``arc_mx2i_1`` (A0 = A, A1 = CI, S = p). Columns 2, 4, 6,
9, 10, 12, 13 and 14 are built this way. A column with two inputs in all
is a half adder, which covers column 1 and the columns with one bit and a
carry (3, 5, 7, 8 and 11). Column 0 is ``pp_0_0`` itself. Column 15 has no
carry cell, because the product is below 2^16.

The parity is a balanced tree of 15 ``arc_xnx2_1`` in four stages, taken
from their X outputs, over the outputs of the product registers. At the
slow corner the tree does not fit behind the adder's last carry in the
10 ns period (setup slack -0.385 ns in a routed run that took it ahead of
the product registers), so it has a cycle of its own.

2.3 Cell counts
---------------

The cells of the block are counted in the following table.

=============== ==== ===== =====
Cell            Tree Shell Total
=============== ==== ===== =====
sg13g2_and2_1   82   0     82
arc_cmp42_1     19   0     19
arc_xor2_1      27   0     27
arc_xnx2_1      9    15    24
arc_mx2i_1      8    0     8
sg13g2_dfrbpq_1 0    33    33
total           145  48    193
=============== ==== ===== =====

Of the ``sg13g2_and2_1``, 64 form partial products, 12 belong to the
tree's half adders and 6 to the final adder's. Of the ``arc_xor2_1``, 12
belong to the tree's half adders and 15 to the final adder.

2.4 Names
---------

Instances are named as in the following table. A net takes the name of
the partial product, compressor, half adder or adder bit that drives it
and a lower-case pin name, such as ``pp_3_5_x``, ``cmp1_c7_0_co``,
``ha1_c9_0_s`` or ``fa_9_p``. A bit that leaves the tree is ``p[K]``.

======================== ============================= =============================================
Instance                 Cell                          Role
======================== ============================= =============================================
pp_I_J                   sg13g2_and2_1                 a[I] & b[J], in column I + J
cmpL_cK_N                arc_cmp42_1                   level L, column K, chain N (1 for rows 4 to 7)
haL_cK_N_xor, _and       arc_xor2_1, sg13g2_and2_1     half adder N of level L in column K
fa_K_xnx, _xor, _mux     arc_xnx2_1, arc_xor2_1,       final-adder bit K with two inputs and a carry
                         arc_mx2i_1
fa_K_xor, _and           arc_xor2_1, sg13g2_and2_1     final-adder bit K with two inputs in all
parity_S_N               arc_xnx2_1                    parity stage S
a_reg_K, b_reg_K         sg13g2_dfrbpq_1               operand registers
p_reg_K, parity_reg      sg13g2_dfrbpq_1               output registers
tree                     mult8_hybrid                  the tree inside ``mult8``
======================== ============================= =============================================

3. Verification
===============

``tclsh tests/test_mult8.tcl [MODELS]`` generates the block in a
temporary folder and compiles it in Icarus Verilog with the testbench
``tests/cases/mult8/mult8_tb.v``, the project's models from ``MODELS``
(``views/verilog`` by default) and the kit's ``sg13g2_stdcell.v`` and
``sg13g2_udp.v`` from ``$PDK_ROOT``. It is compiled without
``-gspecify``, so the specify blocks are ignored and every cell is zero
delay. The testbench applies all 65536 pairs of operands to a bare
``mult8_hybrid`` and to ``mult8``. It compares every product with Verilog
multiplication and the parity with the exclusive OR of the product one
edge earlier, and prints one line for each module.

.. code-block:: text

   mult8_hybrid: 65536 products checked, 0 wrong
   mult8: 65536 products checked, 0 wrong

A wrong product, an unknown output or a register that reset does not
clear ends the run with ``$fatal``. The test also checks the counts of
section 2, that every central cell is used (DR3), that unknown designs
and options are refused, and that a model of ``arc_mx2i_1`` with its data
inputs swapped makes the testbench fail. It fails when the model folder,
a model or the kit's files are missing.

4. Place and route
==================

4.1 Flow
--------

``flow/mult8/run.sh`` places and routes the block with
OpenROAD-flow-scripts on the ihp-sg13g2 platform, fills it and checks it.
It runs the stages named on its command line, or all of them in the order
of the following table, and prints the time of each.

======= =============================================== ==========================================
Stage   Work                                            Output in ``build/mult8``
======= =============================================== ==========================================
netlist ``tclsh tcl/mult.tcl -design hybrid``           ``mult8.v``
flow    ORFS with ``flow/mult8/config.mk`` on ``nproc`` ``orfs/results/ihp-sg13g2/mult8/base/``,
        cores                                           ``6_final.odb`` and ``6_final.gds``
fill    ``flow/mult8/fill.py`` in KLayout               ``mult8.gds``, ``density.txt``
timing  one OpenSTA session a corner                    ``slack.txt``, ``timing_CORNER.log``
drc     the kit's ``run_drc.py``, all rules and density ``drc/``
======= =============================================== ==========================================

The settings of ``flow/mult8/config.mk`` are listed in the following
table.

=============== ==========================================================
Setting         Value
=============== ==========================================================
netlist         the generator's, which Yosys only flattens
project views   ``views/lef/arc_*.lef``, ``build/gds/arc_*.gds`` and the
                Liberty of ``views/lib`` at the slow, typical and fast
                corners
core            72 % utilisation, square, 3.78 um margin (one row)
supply          Metal1 rails, and TopMetal1 and TopMetal2 stripes 2.2 um
                wide at a 50.4 um pitch, which are the supply pins
tracks          0.48 um by 0.42 um on Metal1 to Metal5, the cells' grid
repair          slow and fast corners, hold margin 0.05 ns, clock-tree
                clusters of 8 at most
tree            dont_touch on every tree instance and every net between
                two tree instances
routing         ``OR_SEED`` 7
fill            ``sg13g2_fill_1`` to ``sg13g2_fill_8``, the flow's metal
                fill, then the kit's fillers
=============== ==========================================================

The supply grid has no ring, so the core margin stays at one row.
``flow/mult8/dont_touch.tcl`` holds the tree as soon as the netlist is
read, and it ties the tree's supply pins first, because ``global_connect``
skips dont_touch instances. The port budgets of
``flow/mult8/constraint.sdc`` count from the registers' mean clock arrival,
so ``flow/mult8/post_cts.tcl`` reads the SDC again after clock tree
synthesis, and timing is repaired only then.

``fill.py`` copies the block's pins from the pin datatype to drawn metal,
which the deck asks for under every pin. It then runs the kit's fillers for
Activ and GatPoly, for Metal1 to Metal5 and for the top metals on the top
cell, inside a temporary EdgeSeal frame 1 um within the die, keeps the
kit's top-metal fill 3.05 um from the flow's, flattens the fill into the
top cell and writes the density of each layer over the die.

4.2 Results
-----------

The generated netlist stops at global routing, where a pin cannot be
reached (DRT-0073). ``magic/build.tcl`` now writes the LEF views with
``lef write -pinonly``, which lists every shape as it is drawn, and with
them ``flow/mult8/run.sh netlist flow`` (2026-12-22, 28 s) stopped on
``arc_xor2_1`` B, ``arc_mx2i_1`` S, ``arc_xnx2_1`` A and ``arc_cmp42_1``
X1. Each of these Metal1 pins lies under a Metal2 wire of its own cell, so
no Via1 fits on it. With the views written by ``-hide``, which cover each
cell with one Metal2 obstruction, the pins that failed were
``arc_xor2_1`` A, ``arc_xnx2_1`` A, ``arc_mx2i_1`` A0 and ``arc_cmp42_1``
X1. The layouts must leave a Via1 site on every pin before the block
routes.

The figures below therefore come from a stand-in of stage 1, in which
every ``arc_cmp42_1`` is built from four ``arc_xor2_1`` and two
``arc_mx2i_1`` and every ``arc_xnx2_1`` is replaced by ``arc_xor2_1``.
Icarus checked its 65536 products with 0 wrong. It was routed with LEF
views written by Magic without ``-hide`` and with the Liberty of commit
64a9569, given to ``flow/mult8/run.sh`` in ``MULT8_VERILOG``,
``MULT8_LEF_DIR`` and ``MULT8_LIB_DIR``. The run on 8 cores took 100 s for
the flow, 4 s for the fill, 1 s for timing and about 25 s for the DRC.

The size of the routed stand-in is given in the following table.

==================== ====================================================
Figure               Value
==================== ====================================================
die                  94.955 um x 94.955 um, 9016 um2
core                 86.88 um x 86.94 um, 7553 um2
cells                342, of which 54 are port buffers and clock tree
cell area            5944 um2, 79 % of the core
fill cells           288
tree                 240 instances, untouched
==================== ====================================================

The worst slack at each corner, with the project's Liberty beside the
kit's and the flow's parasitics, is given in the following table.

=============== ========== =========
Corner          Setup (ns) Hold (ns)
=============== ========== =========
slow_1p08V_125C 3.044      0.126
typ_1p20V_25C   5.650      0.101
fast_1p32V_m40C 7.157      0.083
=============== ========== =========

The density of each layer over the die after fill, as ``fill.py`` and the
kit's density deck both give it, is listed in the following table.

========= ======= ====== ======= =========
Layer     Drawn % Fill % Total % Rule %
========= ======= ====== ======= =========
Activ     29.47   0.00   29.47   35 to 55
GatPoly   15.43   0.00   15.43   15 or more
Metal1    27.28   0.00   27.28   35 to 60
Metal2    9.83    1.96   11.80   35 to 60
Metal3    8.62    3.04   11.66   35 to 60
Metal4    3.30    12.99  16.28   35 to 60
Metal5    0.54    33.13  33.67   35 to 60
TopMetal1 6.43    23.29  29.72   25 to 70
TopMetal2 6.36    23.29  29.65   25 to 70
========= ======= ====== ======= =========

The kit's DRC of ``build/mult8/mult8.gds`` fails the global density rules
AFil.g and M1.j to M5.j. Its only other markers are 6 of V1.a and 3 of
M2.c1, where the router put a via beside a cell's own Via1, which the
stand-in LEF views do not show.

4.3 Density
-----------

The kit's fillers cannot raise this block to the global rules. In the core
the rows leave no room for a 3.4 um Activ square, the routing leaves little
for metal fill, and the core holds 35 % Activ at 73 % utilisation. A wider
margin does not help either. With a 30 um margin on a 155.7 um die the
fill covered 34 % Activ and 30 % to 35 % of Metal1 to Metal5 across the
margin, no more than the 35 % that AFil.g and Mn.j ask for, and the die
reached 34.1 % Activ and 23 % to 34 % on Metal1 to Metal5.

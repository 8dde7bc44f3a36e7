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
of the following table, and prints the time of each. ``make block`` runs
the generator and its Icarus test, then the flow, fill and timing stages.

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
core            72 % utilisation, square, the platform's 17.5 um margin
supply          the platform's ``pdn.tcl``: Metal1 rails, a TopMetal1 and
                TopMetal2 ring, and stripes of both 2.2 um wide at a
                75.6 um pitch with via stacks onto the rails they cross
tracks          the platform's ``make_tracks.tcl``: Metal1 and Metal3 at
                0.48 um, Metal2 and Metal4 at 0.42 um
repair          slow and fast corners, hold margin 0.05 ns, clock-tree
                clusters of 8 at most
tree            dont_touch on every tree instance and every net between
                two tree instances
routing         ``OR_SEED`` 7
fill            ``sg13g2_fill_1`` to ``sg13g2_fill_8`` and the flow's
                metal fill, then ``fill.py``
=============== ==========================================================

The block is built as a user's block would be, with no supply or track
file of its own. The platform's stripes drop TopMetal1 to Metal1 via
stacks onto the rails inside the rows, with pads on Metal2 to Metal5, so
every project cell keeps its shapes above Metal1 out of its rail bands
(cell layouts, section 5). The platform's tracks put a cell at any of seven
x offsets against the Metal2 tracks and eight row positions against the
Metal3 tracks, so every pin offers an access point at each of them. An
earlier arc_cmp42_1 that ran Metal2 and Metal3 over its rails shorted its
xb and xbn nets to VSS under every stripe, and its C had no access point at
most offsets.

``flow/mult8/dont_touch.tcl`` holds the tree as soon as the
netlist is read, and it ties the tree's supply pins first, because
``global_connect`` skips dont_touch instances. The port budgets of
``flow/mult8/constraint.sdc`` count from the registers' mean clock arrival,
so ``flow/mult8/post_cts.tcl`` reads the SDC again after clock tree
synthesis, and timing is repaired only then.

``fill.py`` copies the block's pins from the pin datatype to drawn metal,
which the deck asks for under every pin, and adds its own fill on
datatype 22 in the top cell. Activ squares of 4.6 um down to 1.0 um,
crossed by a GatPoly bar where they are large enough, keep clear of every
instance that holds a device layer. Metal1 to Metal5 get boxes of 5 um
down to 1 um and the top metals boxes of 10 um down to 5 um. The rule
values come from the kit's JSON, except the fill widths, spaces and end
cap, which the extra deck checks with values of its own (AFil.b 0.42 um,
MFil.a1 1.0 um and MFil.b 0.42 um, where the JSON gives 1.0, 2.0 and 0.6).
Each layer takes the sparsest spacing that reaches a quarter of its
allowed range. The report lists each layer's global density and each
800 um window.

4.2 Results
-----------

The figures below are from ``make block`` on the views of commit 4c2211a,
where arc_xor2_1, arc_xnx2_1 and arc_mx2i_1 are drawn on GatPoly and Metal1
alone, on 8 cores, 2026-12-23 (make block 187 s, flow 174 s, 6 s of fill),
and from ``signoff run signoff/mult8.toml --record``, which ended in
SIGNOFF PASS with 27 checks passed and wrote its figures to
``runs/signoff.csv``. The size of the block is given in the following
table.

==================== ====================================================
Figure               Value
==================== ====================================================
die                  122.38 um x 122.38 um, 14977 um2
core                 86.88 um x 83.16 um, 7225 um2
cell area            5942 um2
tree and registers   193 cells, untouched (19 arc_cmp42_1, 24 arc_xnx2_1,
                     27 arc_xor2_1, 8 arc_mx2i_1, 82 sg13g2_and2_1, 33
                     sg13g2_dfrbpq_1)
added by the flow    38 sg13g2_buf_1, 9 sg13g2_buf_4 and 7 sg13g2_inv_1
                     for ports, clock tree and hold
fill cells           224
wire length          6138 um
power                0.376 mW (the sign-off's power check)
==================== ====================================================

The die is larger than with the earlier ring of the block's own, because
the platform's ring needs the platform's 17.5 um core margin. The detailed
router ends with no violation after 6 iterations (7.3 CPU minutes), where
it took 28 iterations (15 CPU minutes) with the module cells wired in
Metal2. Pin access on the compressors, each at its own offset against the
tracks, takes most of the global route step's 6.5 CPU minutes (cell
layouts, section 5.1). The worst slack at each corner, from the timing
stage with the project's Liberty beside the kit's and the flow's
parasitics, is given in the following table. The sign-off's own timing,
with its extraction, gives 1.543 ns setup and 0.088 ns hold.

=============== ========== =========
Corner          Setup (ns) Hold (ns)
=============== ========== =========
slow_1p08V_125C 1.566      0.137
typ_1p20V_25C   4.843      0.109
fast_1p32V_m40C 6.615      0.088
=============== ========== =========

The density of each layer over the die after fill, from ``fill.py``'s
report, is listed in the following table. The flow's own metal fill is
counted under fill.

========= ======= ====== ======= =========
Layer     Drawn % Fill % Total % Rule %
========= ======= ====== ======= =========
Activ     16.33   27.98  44.31   35 to 55
GatPoly   8.66    14.99  23.66   15 or more
Metal1    18.17   24.11  42.28   35 to 60
Metal2    6.26    37.96  44.22   35 to 60
Metal3    5.06    39.89  44.95   35 to 60
Metal4    2.03    40.59  42.62   35 to 60
Metal5    1.24    40.95  42.19   35 to 60
TopMetal1 17.99   22.70  40.69   25 to 70
TopMetal2 18.60   22.37  40.96   25 to 70
========= ======= ====== ======= =========

The sign-off's drc check ran the kit's main and extra rules with density
on ``build/mult8/mult8.gds`` and found no marker, and its lvs check
matched every pin of every instance, with the platform's stripes over the
rows. The same GDS passes the routed check of ``signoff/arithcells.toml``.

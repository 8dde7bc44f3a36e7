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
and its parity are registered on the next rising edge. ``p`` and
``parity`` therefore hold the result for the operands sampled at the
previous rising edge. Every register is an ``sg13g2_dfrbpq_1``.

The ports are listed in the following table.

====== ===== ========= ================================================
Port   Width Direction Function
====== ===== ========= ================================================
clk    1     input     clock
rst_n  1     input     asynchronous reset of every register, active low
a, b   8     input     operands
p      16    output    registered product
parity 1     output    registered exclusive OR of the bits of ``p``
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
from their X outputs ahead of the product registers, so that it is
registered with the product it belongs to.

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
multiplication and the registered parity with the exclusive OR of the
expected product, and prints one line for each module.

.. code-block:: text

   mult8_hybrid: 65536 products checked, 0 wrong
   mult8: 65536 products checked, 0 wrong

A wrong product, an unknown output or a register that reset does not
clear ends the run with ``$fatal``. The test also checks the counts of
section 2, that every central cell is used (DR3), that unknown designs
and options are refused, and that a model of ``arc_mx2i_1`` with its data
inputs swapped makes the testbench fail. It fails when the model folder,
a model or the kit's files are missing.

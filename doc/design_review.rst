.. ----------------------------------------------------------------------------
.. design_review.rst   findings on the plan and how each is met
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan of the library was examined before any cell was drawn. Each row
below is a case that would have failed, the fix taken into the plan, and the
test or run that covers it. A row whose part is not built yet names the part
that brings its test.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - With X and XN of arc_xnx2_1 taken straight from the cross-coupled
       inner nodes, the X delay follows the load on XN (232 ps at 1 fF and
       677 ps at 0.3 pF at tt), which no Liberty table can hold.
     - high
     - The standalone cell drives X and XN through their own inverters
       (16 transistors). The unbuffered module is kept for the compressor.
     - benches/sizing/xnx2_load.cir was run on the schematic at tt and ss
       by benches/sizing/runner.py, outside CI. The bench on the extracted
       netlist comes with the characteriser, and
       the restore bench of module 1 with arc_cmp42_1.
   * - DR2
     - The block is timed at the fast corner while only tt and ss Liberty
       would have been built.
     - high
     - The cell configuration lists tt, ss and ff, and CI characterises all
       three.
     - signoff/arithcells.limits.toml holds the three corners. The Liberty
       files come with the characteriser, the fast timing with mult8.
   * - DR3
     - A first block that needs every later cell can't route before those
       cells exist, and an unused cell fails the routed check.
     - high
     - mult8 is built in two stages, the first from the four central cells
       and kit cells alone.
     - The generator's instance count test and the routed check come with
       mult8 stage 1.
   * - DR4
     - A glitch study on a tree that was never routed loses its wire
       capacitance on one side of the comparison.
     - medium
     - All three trees are routed in one block, and a tree without
       parasitics is an error.
     - The failing-input test of the glitch command comes with the study.
   * - DR5
     - Plain fill cells reach about 20 % Activ and 9 % GatPoly, under the
       kit's 35 % and 15 % density rules.
     - high
     - The kit's KLayout fillers run on the routed GDS with a small core
       margin, and each density is recorded.
     - The block sign-off's DRC with density comes with mult8 stage 1.
   * - DR6
     - 200 glitch cycles of 10 ns on a 2,240-transistor tree take 44 minutes
       to 2 hours of one core.
     - high
     - A 4 ns cycle at tt, vector pairs as independent runs, and a smaller
       fixed count in CI.
     - The CI glitch run's counts and time come with the study.
   * - DR7
     - Rise and fall need their own side states, so the compressor needs
       about 1,130 runs a corner, and a 20 ps step overstates 1 fF slews by
       5 ps.
     - high
     - Sweeps per output, sense and edge, a step of 5 ps or less, and runs
       that end once the output settles.
     - The run-count bound and the step test come with the characteriser.
   * - DR8
     - The plan's own stage figures gave 64 to 79 minutes of CI on two cores.
     - high
     - Every stage is budgeted in core minutes for two cores, and the glitch
       study runs beside the sign-off.
     - .ci/run prints each stage's time and the core count.

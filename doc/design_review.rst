.. ----------------------------------------------------------------------------
.. design_review.rst   findings on the plan and how each is met
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan of the library was examined before any cell was drawn, and again
once it was revised. Each row below is a case that would have failed, the fix
taken into the plan, and the test or run that covers it. A row whose part is
not built yet names the part that brings its test. Sections cited are those of
the arithcells architecture.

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
     - benches/xnx2_load.sp, row xnx2_xn_load of the sign-off, loads XN
       with 1 fF and then 0.3 pF and holds the X delay of all eight arcs
       within 5 %. The worst change was 3.15 % at tt, 3.48 % at ss and
       2.92 % at ff on the extracted netlist, and 4.05 %, 4.58 % and 3.74 %
       on the schematic. benches/cmp42_restore.sp, row module1_restore,
       steps arc_cmp42_1 through a Gray code at every corner at -40 C and
       125 C and holds every output within 10 % of its rail 2 ns after each
       edge of 0.0966 ns (20 to 80 %). The worst was 0.12 % at ss and -40 C
       on the extracted netlist. With the slowest input transitions of the
       Liberty grid the row fails at ss, because the compressor's delay there
       is more than 2 ns (ss Liberty).
   * - DR2
     - The block is timed at the fast corner, but only tt and ss Liberty
       were planned. The fast timing then had no view of the library's
       cells, or read a committed one that nothing rebuilt.
     - high
     - CI characterises tt and ss only. The ff Liberty is made by
       ``make corners`` and committed, as sf and fs are, with one SHA-256
       over all inputs of the corner in its header (DR16). The arcs check
       re-simulates it at ff (section 6.1).
     - The hash test and the arcs check at ff come with the characteriser
       and ``make corners``, and the fast timing with mult8 stage 1.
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
     - The block sign-off's DRC with density, which passes on mult8 stage
       1. Its fill is the project's own, drawn to the kit's fill rules,
       because the kit's fillers reached about 34 % (mult8 notes, section 4).
   * - DR6
     - 200 glitch cycles of 10 ns on a 2,240-transistor tree take 44 minutes
       to 2 hours of one core.
     - high
     - A 4 ns cycle at tt, vector pairs as independent runs, and a smaller
       fixed count in CI.
     - The CI glitch run's counts and time come with the study.
   * - DR7
     - Rise and fall need their own side states, so the compressor needs
       about 1,130 runs a corner. A 20 ps step overstates 1 fF slews by
       5 ps, and the 2.5 ns column needs about 24 ns of transient.
     - high
     - Sweeps per output, sense and edge, and runs that end once every
       output settles. Each grid point takes the step that its output edge
       allows, checked once against a 1 ps run within 1 ps or 2 % of the
       slew. The library budget is 20 core minutes a corner (DR11, DR15).
     - The run-count bound and the step test come with the characteriser.
   * - DR8
     - The plan's own stage figures gave 64 to 79 minutes of CI on two cores.
     - high
     - Every stage is budgeted in core minutes for two cores, and the glitch
       study runs beside the sign-off.
     - .ci/run prints each stage's time and the core count.
   * - DR9
     - In stage 2 all three multipliers share the registered operands, and
       sel only steers the output muxes. All three trees switch at every
       sel, so the hybrid tree's saving can't be measured on the die.
     - high
     - Each design's operand b passes through sg13g2_and2_1 gates enabled
       by its decoded select, and sel = 3 enables none to give the baseline
       (section 8.2).
     - Stage 2's bench at every sel, and a glitch or power run that shows
       the unselected trees' nets static, come with mult8 stage 2.
   * - DR10
     - Internal energy was taken per output from the whole cell's supply
       charge. An edge of arc_xnx2_1 switches X and XN, so both tables held
       the full edge energy and a power tool counted it twice.
     - high
     - The edge energy is divided among the outputs that switch, so the
       tables of one edge add up to one measured edge (section 6.3, DR13).
     - tests/test_char_sim.tcl adds the X and XN shares of A edges of
       arc_xnx2_1 and compares them with the supply energy of the edge over
       10 ns less both loads' charge, within 5 %.
   * - DR11
     - At 600 to 730 runs and 1.3 s a run, one compressor took 13 core
       minutes a corner. Two compressors broke the library budget of
       15 minutes, and tt, ss and ff overran 60 minutes of CI on two cores.
     - high
     - CI characterises tt and ss only. One ngspice process serves a sweep,
       with per-point steps and per-edge settling, and the budget is
       20 core minutes a corner (section 6.4).
     - build/char/cost.txt: arc_cmp42_1 took 9.8 CPU minutes at tt and
       8.4 at ss, and the four cells 11.2 and 9.3, within 20 a corner.
       tests/test_runs.tcl bounds each cell's runs by its pins and states.
       The second compressor stands on the pending list.
   * - DR12
     - One group without ``when`` for a cell of three or more inputs held
       the state that is slowest at the grid centre. In the kit's
       sg13g2_xor2_1 tables that state is 38 % fast at 1.263 ns and 1 fF
       (A to X rise, tt) and 55 % fast at ff (B to X rise). The arcs check
       would fail off the diagonal, and OpenSTA would see half the delay.
     - high
     - Side states are scanned at the centre and at both 1 fF corners.
       Every state that is slowest at any of them is swept, and the table
       holds their pointwise maximum (section 6.2).
     - tests/test_wave.tcl gives two states whose order flips across the
       grid in both orders and checks the pointwise maximum for rise and
       fall. The arcs check passed 704 of 704 items on the four cells,
       arc_cmp42_1 included, at tt, ss and ff.
   * - DR13
     - The equal energy split used one state's count of switching outputs.
       An X1 edge of a compressor costs 55 to 64 fJ whether it switches S
       alone or S, C and CO, so S's table held a third of an edge that is
       all S's in other states. The sign-off's energy item would pass or
       fail with its seeded draw.
     - medium
     - Each output's internal_power carries a ``when`` for every set of
       outputs that the edge switches, holding the edge energy over the
       set's size (section 6.3).
     - tests/test_energy_sets.tcl simulates an X1 edge of arc_cmp42_1 in
       every state again and checks, for each of the four sets, that the
       set's tables add up to its largest edge within 10 %. The widest gap
       was 4.8 % (S and CO).
   * - DR14
     - A run ended at the 1 % settling point, where only 0.99 C V^2 has
       reached the load, while the full C V^2 was subtracted. At 0.3 pF the
       missing 4.3 fJ made internal energy negative (-1.6 fJ against
       +1.8 fJ over 30 ns).
     - medium
     - The charge actually put on each load, C VDD (V_end - V_start), is
       subtracted (section 6.3). The characteriser integrates over the
       edge's whole window, which ends after every node has settled, and
       takes leakage from the operating points of its leakage job.
     - tests/test_char_sim.tcl compares the internal energy of an
       arc_xor2_1 edge at 0.3 pF with the same edge over a 30 ns window,
       within 5 % or 0.5 fJ.
   * - DR15
     - By the plan's own rules a corner needs about 2,720 runs for the
       library, 36 core minutes at 0.8 s a point, and CI came to about
       63 minutes on two cores. The CI table added up to 49 minutes, not
       the 44 stated.
     - high
     - About 0.4 s of CPU a point, from one process a sweep, the longest
       step that each output edge allows and edges that end at settling.
       A 50 ps step moved a 1,873 ps delay at 0.3 pF by 4 ps. The CI sum
       is corrected (section 12).
     - build/char/cost.txt against 20 core minutes a corner, printed with
       the stage times by .ci/run: 11.2 minutes at tt and 9.3 at ss for the
       four cells (make lib, 2026-12-22).
   * - DR16
     - A hash over the extracted netlists alone leaves the committed ff
       Liberty stale after a change to the characteriser, the function
       table, the grid or the kit's models. The arcs check at ff draws
       energy at 1 fF only and would pass such a file.
     - medium
     - One hash covers every input of a corner: netlists, characteriser
       sources, cells.tcl, corner settings, model files and the ngspice
       version (section 6.1).
     - tests/test_hash.tcl changes each kind of input on a copy and sees
       the hash move, and tests/test_corners.tcl fails, asking for
       ``make corners``, when a committed ff, sf or fs file no longer
       matches its inputs.
   * - DR17
     - arc_cmp42_1 ran Metal2 and Metal3 down to y = 0.11 um. In a user's
       block built with the platform's ``pdn.tcl``, the via stacks where a
       TopMetal1 stripe crosses a rail shorted VSS into five of eight
       compressors and gave 11 kit DRC markers (M2.b, M2.e, M3.b). mult8
       passed only with its own ring outside the rows.
     - high
     - Every shape above Metal1 stays out of the rail bands and 0.24 um
       clear of them (sections 3 and 8.3). arc_cmp42_1 was redrawn in its
       48 sites with Metal2 on t1 to t7 and Metal3 on t1, t5 and t7, and
       mult8 uses the platform's own ``pdn.tcl`` and ``make_tracks.tcl``.
     - tests/test_layers.py reads every committed LEF and built GDS
       and fails on the compressor's view of 3046725 and on a shape one
       grid step inside a band's spacing. mult8's sign-off and the routed
       check of arithcells pass with the platform's stripes over the rows
       (cell layouts, section 5.2, and mult8 notes, section 4).
   * - DR18
     - With the platform's ``make_tracks.tcl`` the router found no access
       point on C of compressors placed at other offsets against the
       0.42 um Metal2 tracks. mult8 had routed only on its own 0.48 by
       0.42 um tracks.
     - high
     - Every pin has an access point at the seven x offsets, eight row
       positions and four orientations that the platform's tracks and
       rows allow (section 3). The nc wire of arc_cmp42_1 leaves room for
       a Via1 on C, and the X2 and X4 pads reach out of their Metal3 hops.
     - ``make pin-access`` runs OpenROAD's ``pin_access`` on that array
       of 224 placements a cell and commits ``runs/pin_access.txt``.
       tests/test_pin_access_report.tcl fails on a stale or missing report
       or a listed miss. tests/test_pin_access.tcl runs a fixed sample
       live, and reports C of the compressor's view of 3046725 and S of an
       old arc_mx2i_1 view.
   * - DR21
     - A registered 4-operand 8-bit adder of 8 arc_cmp42_1, 7 arc_mx2i_1,
       7 arc_xnx2_1 and 8 arc_xor2_1 with kit cells, on the platform's own
       grid and tracks at density 0.65, ended detailed routing with 3
       violations at one compressor after 64 iterations. The same netlist
       with kit cells in the project cells' place routed to 0. The cells
       wired themselves in horizontal Metal2, across the router's vertical
       tracks, and 15 of their 21 signal pins held no Metal1 rectangle of
       the 0.21 x 0.29 um that a Via1 needs.
     - high
     - Nothing above Metal1 inside a cell, and every signal pin a Metal1
       shape that holds a whole Via1 landing (section 3). arc_xor2_1,
       arc_mx2i_1 and arc_xnx2_1 are redrawn on GatPoly and Metal1 alone
       (cell layouts, section 4). The compressor follows in its own issue.
     - tests/test_layers.py fails on any shape above Metal1 past a cell's
       Metal2 budget and on a signal pin without a landing, in every LEF
       view and built GDS, with cases one step past each limit. Its
       compressor part, tests/test_layers_cmp42.py, is a listed miss until
       the compressor is redrawn. The routing regression (DR24) is the
       block-level test.
   * - DR22
     - With the target line of the characteriser's job writer deleted,
       ``make lib`` read no job list, because the Makefile included it
       with ``-include``, and failed later on a missing leakage result.
       With two arguments of the Liberty writer's call swapped, it failed
       with a Tcl dictionary error. Only the corners' hash test noticed
       either.
     - medium
     - The job list is a plain include of the goals that run jobs, the
       writer reads its list back and checks every job's target, recipe
       and netlist, and the Liberty writer and the job reader check their
       inputs. A failed writer stops ``make lib`` with its own message.
     - tests/test_char_jobs.tcl and tests/test_liberty_call.tcl. The
       planted patches in tests/cases/dr22/ are applied to a project copy
       by tests/test_dr22.tcl, which sees each unit test fail and
       ``make -n lib`` stop with the writer's message.
   * - DR25
     - The planted faults were diffs tied to line numbers of the .mag
       files and to a Metal2 label of arc_mx2i_1's select, and the layout
       test planted its spacing error at fixed coordinates. Any redraw
       broke them, and the sign-off's fault check would then fail for a
       reason unrelated to the cells.
     - high
     - ``tclsh tcl/faults.tcl`` writes both patches from the current .mag,
       finding its targets by name: the Metal1 port labels of S and A0 of
       arc_mx2i_1, and the Metal1 under the inner node label xi of
       arc_xnx2_1. The layout test places its error 0.05 um beside the X
       strap that the drawing script draws.
     - tests/test_faults.tcl holds the committed patches to the
       generator's output and runs its failing cases. The fault check of
       ``signoff run signoff/arithcells.toml`` fails lvs on both patches.
       tests/test_layouts.tcl sees M1.b on the redrawn arc_xor2_1.

.. ----------------------------------------------------------------------------
.. sizing.rst   transistor sizing of arc_xor2_1 and arc_xnx2_1
.. ----------------------------------------------------------------------------

======================================
Sizing of arc_xor2_1 and arc_xnx2_1
======================================

1. Scope
========

This note records the device widths of ``arc_xor2_1`` and ``arc_xnx2_1``
and the ngspice runs behind them. All devices are ``sg13_lv_nmos`` or
``sg13_lv_pmos`` with l = 0.13 um and ng = 1. The netlists carry no
diffusion areas or perimeters, so junction capacitance is not modelled
and the delays below are optimistic against an extracted layout.

2. Conditions
=============

The benches ran at the three corners in the following table.

====== ============ ======= ===========
Corner Model lib    Supply  Temperature
====== ============ ======= ===========
tt     ``mos_tt``   1.20 V  25 C
ss     ``mos_ss``   1.08 V  125 C
ff     ``mos_ff``   1.32 V  -40 C
====== ============ ======= ===========

Inputs are ramps with a 0.0966 ns 20-80 % slew (0.161 ns full swing).
The input sequence 00, 10, 11, 01, 00, 01, 11, 10, 00 (AB) gives each
input a rise and a fall with the other input at 0 and at 1. Each state
lasts 2 ns. Every output carries 0.0234 pF. Delays are taken from the
50 % input crossing to the 50 % output crossing. A level counts as
settled when it is within 10 % of the expected rail 1.9 ns after the
input edge.

3. Netlist note
===============

SPICE folds case, so the inner nets ``x`` and ``xn`` of ``arc_xnx2_1``
would merge with the ports ``X`` and ``XN``. In the schematic they are
named ``xi`` and ``xni``. The layout must use names that stay distinct
under case folding as well.

4. arc_xor2_1 widths
====================

The device list of ``cells/arc_xor2_1/arc_xor2_1.spice`` follows.

====== ==== ======== ======== ================================
Device Type Width um Drives   Role
====== ==== ======== ======== ================================
XN1    n    0.42     an       inverter A
XP1    p    0.64     an       inverter A
XN2    n    0.42     ab       buffer A
XP2    p    0.64     ab       buffer A
XN3    n    0.42     bn       inverter B
XP3    p    0.64     bn       inverter B
XN4    n    0.50     xn       gate 1, ab to xn, gate B
XP4    p    0.70     xn       gate 1, ab to xn, gate bn
XN5    n    0.50     xn       gate 2, an to xn, gate bn
XP5    p    0.70     xn       gate 2, an to xn, gate B
XN6    n    0.74     X        output inverter
XP6    p    1.12     X        output inverter
====== ==== ======== ======== ================================

5. arc_xnx2_1 widths
====================

The device list of ``cells/arc_xnx2_1/arc_xnx2_1.spice`` follows.

====== ==== ======== ======== ================================
Device Type Width um Drives   Role
====== ==== ======== ======== ================================
XN1    n    0.42     an       inverter A
XP1    p    0.64     an       inverter A
XN2    n    0.42     bn       inverter B
XP2    p    0.64     bn       inverter B
XN3    n    0.42     bb       buffer B
XP3    p    0.64     bb       buffer B
XN4    n    0.50     xi       pass bn, gate A
XN5    n    0.50     xi       pass bb, gate an
XN6    n    0.50     xni      pass bb, gate A
XN7    n    0.50     xni      pass bn, gate an
XP4    p    0.30     xi       pull-up, gate xni
XP5    p    0.30     xni      pull-up, gate xi
XN8    n    0.74     X        output inverter, input xni
XP8    p    1.12     X        output inverter, input xni
XN9    n    0.74     XN       output inverter, input xi
XP9    p    1.12     XN       output inverter, input xi
====== ==== ======== ======== ================================

6. Results
==========

The results come from one run of the command below, from the
repository root, with ngspice 45 and one thread per run.

.. code-block:: sh

   tclsh benches/sizing/run.tcl

The runner writes each run to its own folder under ``build/sizing/``
and a summary to ``build/sizing/summary.txt``. All runs passed the
settling checks. The worst delays over the eight input transitions
are given in the following table.

====== ==================== ==================== =====================
Corner arc_xor2_1 X         arc_xnx2_1 X         arc_xnx2_1 XN
====== ==================== ==================== =====================
tt     238.5 ps             288.3 ps             285.7 ps
ss     363.8 ps             446.3 ps             442.6 ps
ff     162.5 ps             197.1 ps             195.4 ps
====== ==================== ==================== =====================

``arc_xnx2_1`` was also run at each process and supply point at -40 C
and 125 C. Outputs X and XN and the inner nets xi and xni settled in
every state at every point, so the pass devices overcome the pull-ups.
The worst delays at these points are given in the following table.

================ ============ =============
Point            X            XN
================ ============ =============
tt 1.20 V -40 C  289.2 ps     286.6 ps
tt 1.20 V 125 C  288.9 ps     286.5 ps
ss 1.08 V -40 C  463.4 ps     459.5 ps
ff 1.32 V 125 C  202.5 ps     200.9 ps
================ ============ =============

The load bench puts 1 fF and then 0.3 pF on XN with X at 0.0234 pF.
The largest change in any X delay is given in the following table.
The limit is 5 % or 2 ps, whichever is looser.

====== ============ ===========
Corner Change       Relative
====== ============ ===========
tt     9.75 ps      4.08 %
ss     17.32 ps     4.74 %
====== ============ ===========

The ss margin against the 5 % limit is small.

7. Files
========

The bench files are listed in the following table.

============================== ==========================================
File                           Content
============================== ==========================================
benches/sizing/xor2_delay.cir  arc_xor2_1 delays and settled levels
benches/sizing/xnx2_delay.cir  arc_xnx2_1 delays, outputs and inner nets
benches/sizing/xnx2_load.cir   arc_xnx2_1 X delay against XN load
benches/sizing/run.tcl         corner runs, checks, summary
============================== ==========================================

Each deck includes a ``setup.inc`` that the runner writes per run with
the model library, ``vdd`` and the temperature.

8. arc_mx2i_1 widths
====================

``arc_mx2i_1`` has the transistor network of ``arc_xor2_1``, with the A
buffer replaced by the A1 inverter, and keeps its widths. The device
list of ``cells/arc_mx2i_1/arc_mx2i_1.spice`` follows.

====== ==== ======== ======== ================================
Device Type Width um Drives   Role
====== ==== ======== ======== ================================
XN1    n    0.42     a0n      inverter A0
XP1    p    0.64     a0n      inverter A0
XN2    n    0.42     a1n      inverter A1
XP2    p    0.64     a1n      inverter A1
XN3    n    0.42     sn       inverter S
XP3    p    0.64     sn       inverter S
XN4    n    0.50     m        gate 0, a0n to m, gate sn
XP4    p    0.70     m        gate 0, a0n to m, gate S
XN5    n    0.50     m        gate 1, a1n to m, gate S
XP5    p    0.70     m        gate 1, a1n to m, gate sn
XN6    n    0.74     X        output inverter
XP6    p    1.12     X        output inverter
====== ==== ======== ======== ================================

The cell was run under the conditions of section 2, with the inputs
stepped through all 24 single-input transitions, so that each input
rises and falls in every state of the other two. The 12 transitions that
switch X were timed, and X and m settled to the expected levels after
all 24. This deck is not among the files of section 7. The worst delays
from each input are given in the following table.

====== ========== ========== ========== ==========
Corner A0 to X    A1 to X    S to X     Worst
====== ========== ========== ========== ==========
tt     204.4 ps   206.5 ps   202.0 ps   206.5 ps
ss     306.6 ps   310.3 ps   304.1 ps   310.3 ps
ff     142.0 ps   143.1 ps   139.7 ps   143.1 ps
====== ========== ========== ========== ==========

The worst case at every corner is A1 falling with A0 and S high. The
path has no buffer stage, so the cell is about 30 ps faster than
``arc_xor2_1`` at tt. The netlist that the sign-off's pex check extracts
from the layout, with junction and wiring capacitance, gave 207.5 ps at
tt, 313.4 ps at ss and 143.1 ps at ff with the same deck.

# ----------------------------------------------------------------------------
# arc_xnx2_1.tcl   layout of arc_xnx2_1 (Magic)
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. magic draw.tcl]
cd [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Local shapes
# ----------------------------------------------------------------------------

proc poly {x1 y1 x2 y2} { paint_um poly $x1 $y1 $x2 $y2 }

# Poly contact centred at x, y: 0.30 um pad, Metal1 capped along DIR
# (v: 0.16 wide and 0.26 tall, h: 0.26 wide and 0.16 tall).
proc pad {x y {dir v}} {
    paint_um poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_um pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    if {$dir eq "h"} {
        m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } else {
        m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }
}

# horizontal poly line of minimum width with its bottom edge at y
proc line {y x1 x2} { poly $x1 $y $x2 [expr {$y + 0.13}] }

# gate poly of column INDEX between y1 and y2
proc stub {index y1 y2} {
    global col
    poly $col($index,x1) $y1 $col($index,x2) $y2
}

# Metal1 from a contact column's cut up or down to y
proc riser {index y1 y2} {
    m1 [expr {[cx $index] - 0.08}] $y1 [expr {[cx $index] + 0.08}] $y2
}

# ----------------------------------------------------------------------------
# Columns: B inverter and B buffer, A inverter, the pass devices on the
# nMOS row alone with both pull-ups after them, then the output inverters
# ----------------------------------------------------------------------------

begin_cell arc_xnx2_1 {
    {c bn bn}
    {g B B 0.42 0.64}
    {c VSS VDD}
    {g bn bn 0.42 0.64}
    {c bb bb}
    {b}
    {c VSS VDD 1}
    {g A Ap 0.42 0.64}
    {c an an}
    {b}
    {s 0.13}
    {c xi -}
    {g A - 0.50 0}
    {c bn -}
    {g an - 0.50 0}
    {s 0.07}
    {c xni -}
    {g A - 0.50 0}
    {c bb -}
    {g an - 0.50 0}
    {c xi xi}
    {g - xni 0 0.30}
    {c - VDD}
    {g - xi 0 0.30}
    {c - xni}
    {b}
    {c XN XN}
    {s 0.48}
    {g xi xi 0.74 1.12}
    {c VSS VDD}
    {g xni xni 0.74 1.12}
    {c X X}
}

# named columns
set b_strap   0
set b_gate    1
set buffer    3
set bb_strap  4
set a_gate    7
set an_strap  8
set node1     11
set gate2     12
set node3     13
set gate4     14
set node5     16
set gate6     17
set node7     18
set gate8     19
set node9     20
set pull4     21
set pull_vdd  22
set pull5     23
set drain5    24
set xn_strap  26
set xi_gate   28
set xni_gate  30
set x_strap   31

# ----------------------------------------------------------------------------
# Levels, in um (bottom edges of the lines)
# ----------------------------------------------------------------------------
#
# Over the pass devices the pMOS row is empty, so their nets run in GatPoly
# through the gap and the row, from the bottom: A, bb, bn, an and xni,
# with xi on Metal1 at the top. No Metal1 wire crosses a strap.

set a_low   1.36
set a_y     1.53
set bb_low  1.52
set bb_ia   1.67
set bb_y    1.84
set bn_ia   1.98
set bn_y    2.15
set an_y    2.70
set an_drop 2.32
set xni_y   2.70
set xni_o   1.36
set xi_o    1.91
set xi_top  3.18

# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------

foreach index [list $b_strap $bb_strap $an_strap $node9 $xn_strap $x_strap] {
    strap $index
}

# ----------------------------------------------------------------------------
# B inverter and B buffer
# ----------------------------------------------------------------------------

# bn from the inverter to the buffer gate
set x [expr {[cx $buffer] - 0.085}]
pad $x 1.20
m1 [cx $b_strap] 1.12 [expr {$x + 0.08}] 1.28

# B pad, under the pin
pad [expr {[cx $b_gate] + 0.085}] 2.05

# bn onward from the buffer gate, under the bb strap
line $bn_ia $col($buffer,x2) [expr {[cx $a_gate] + 0.375}]

# bb leaves the buffer strap on a pad in the break
set x [expr {[cx $bb_strap] + 0.16}]
pad $x [expr {$bb_low + 0.08}]
m1 [cx $bb_strap] [expr {$bb_low + 0.03}] $x [expr {$bb_low + 0.13}]
line $bb_low $x [expr {[cx $bb_strap] + 0.37}]
poly [expr {[cx $bb_strap] + 0.24}] $bb_low [expr {[cx $bb_strap] + 0.37}] [expr {$bb_ia + 0.13}]
line $bb_ia [expr {[cx $bb_strap] + 0.24}] [expr {[cx $a_gate] + 0.685}]

# ----------------------------------------------------------------------------
# A inverter, split so that bb and bn pass between its pads
# ----------------------------------------------------------------------------

set xa [expr {[cx $a_gate] - 0.085}]
stub $a_gate 1.08 [expr {$a_low + 0.13}]
pad $xa [expr {$a_low - 0.02}]
pad $xa 2.44
line $a_low $col($a_gate,x1) $col($gate2,x2)

# bn and bb step up to the levels of the pass devices, upper net first;
# A rises on its first pass gate.
set xs [expr {[cx $a_gate] + 0.245}]
poly $xs $bn_ia [expr {$xs + 0.13}] [expr {$bn_y + 0.13}]
line $bn_y $xs [cx $node3]
set xs [expr {[cx $a_gate] + 0.555}]
poly $xs $bb_ia [expr {$xs + 0.13}] [expr {$bb_y + 0.13}]
line $bb_y $xs [cx $node7]
line $a_y $col($gate2,x1) $col($gate6,x2)

# an from the inverter strap over the break to its upper line
set xp [expr {[cx $an_strap] + 0.37}]
pad $xp [expr {$an_y + 0.08}]
m1 [cx $an_strap] $an_y $xp [expr {$an_y + 0.16}]
line $an_y $xp [cx $gate4]

# ----------------------------------------------------------------------------
# Pass devices
# ----------------------------------------------------------------------------

# A gates on the A line
foreach index [list $gate2 $gate6] {
    stub $index 1.16 [expr {$a_y + 0.13}]
}

# an: the first gate takes Metal1 down across the A and bb lines, the
# upper line then drops to the second
stub $gate8 1.16 [expr {$an_drop + 0.13}]
set x4 [expr {[cx $gate4] - 0.015}]
pad $x4 1.20
pad $x4 [expr {$an_y + 0.08}]
m1 [expr {$x4 - 0.08}] 1.07 [expr {$x4 + 0.08}] [expr {$an_y + 0.21}]
poly [expr {$x4 + 0.15}] $an_drop [expr {$x4 + 0.28}] [expr {$an_y + 0.13}]
line $an_drop [expr {$x4 + 0.15}] $col($gate8,x2)

# bn and bb pads, set back from the gates beside them
set x3 [expr {[cx $node3] - 0.10}]
pad $x3 [expr {$bn_y + 0.15}]
riser $node3 0.60 0.86
m1 [expr {$x3 - 0.08}] 0.60 [expr {$x3 + 0.08}] [expr {$bn_y + 0.28}]
set x7 [expr {[cx $node7] - 0.145}]
pad $x7 [expr {$bb_y + 0.15}]
riser $node7 0.60 [expr {$bb_y + 0.20}]
m1 [expr {$x7 - 0.08}] [expr {$bb_y + 0.02}] [cx $node7] [expr {$bb_y + 0.28}]

# xni rises on its contact and crosses on Metal1 to a pad over the bb
# contact, above the an line, then runs on to the gate of XP4
riser $node5 0.60 [expr {$xni_y + 0.21}]
m1 [expr {[cx $node5] - 0.08}] [expr {$xni_y - 0.05}] [expr {[cx $node7] + 0.08}] [expr {$xni_y + 0.21}]
pad [cx $node7] [expr {$xni_y + 0.08}]
line $xni_y [cx $node7] $col($pull4,x2)

# xi: both contacts on a Metal1 track over the empty pMOS row
riser $node1 0.60 [expr {$xi_top + 0.16}]
m1 [expr {[cx $node1] - 0.08}] $xi_top [expr {[cx $node9] + 0.08}] [expr {$xi_top + 0.16}]

# ----------------------------------------------------------------------------
# Pull-ups and output inverters
# ----------------------------------------------------------------------------

# xni: down the XP4 gate, then low past XP5 to its drain and under the XN
# strap to a pad in the spacer, from which Metal1 crosses the xi gate
stub $pull4 $xni_o 2.82
line $xni_o $col($pull4,x2) [expr {[cx $xn_strap] + 0.34}]
pad [cx $drain5] [expr {$xni_o + 0.08}]
riser $drain5 [expr {$xni_o + 0.03}] 3.10
set xs [expr {[cx $xn_strap] + 0.34}]
pad $xs [expr {$xni_o + 0.08}]
set xg [expr {[cx $xni_gate] - 0.085}]
pad $xg [expr {$xni_o + 0.13}]
m1 $xs $xni_o $xg [expr {$xni_o + 0.16}]

# xi: Metal1 from the strap of the last pass contact, with a step down to
# the XP5 pad, and GatPoly on to the XN inverter
set xj [expr {[cx $pull_vdd] - 0.08}]
set xp [expr {[cx $pull5] - 0.085}]
pad $xp [expr {$xi_o + 0.15}]
m1 [cx $node9] 2.50 [expr {$xj + 0.16}] 2.66
m1 $xj [expr {$xi_o + 0.02}] [expr {$xj + 0.16}] 2.66
m1 $xj [expr {$xi_o + 0.02}] $xp [expr {$xi_o + 0.28}]
stub $pull5 $xi_o 2.82
line $xi_o $col($pull5,x2) $col($xi_gate,x1)

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# A: the Metal1 joining the inverter's pads, widened over its supply column
m1 [expr {$xa - 0.13}] [expr {$a_low - 0.15}] [expr {[cx $a_gate] - 0.005}] 2.57
m1 [expr {[cx $bb_strap] + 0.26}] 2.28 [expr {[cx $a_gate] - 0.005}] 2.57
pin_um A metal1 [expr {[cx $bb_strap] + 0.26}] 2.28 [expr {[cx $a_gate] - 0.005}] 2.57 signal input

# B: over the inverter's gate and the buffer's
pin B [expr {[cx $b_strap] + 0.26}] 1.90 [expr {[cx $bb_strap] - 0.26}] 2.20

# outputs: the straps, widened to 0.29 um on their free side (X only
# above the pad of its own inverter's gate)
set x [cx $xn_strap]
pin XN [expr {$x - 0.21}] 0.55 [expr {$x + 0.08}] 3.28 output
set x [cx $x_strap]
m1 [expr {$x - 0.08}] 0.55 [expr {$x + 0.13}] 3.28
pin X [expr {$x - 0.16}] 1.80 [expr {$x + 0.13}] 3.28 output

# The inner node's label sits on the step of the xi wire, so the
# sign-off's fault that cuts the wire under it parts the pass devices
# from the XP5 gate and the XN inverter. The step is the only Metal1 in
# its horizontal strip, so the tile under the label takes in nothing else.
box values [um $xj] [um 2.38] [um [expr {$xj + 0.16}]] [um 2.44]
label xi c metal1

exit [end_cell arc_xnx2_1]

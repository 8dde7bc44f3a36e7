# ----------------------------------------------------------------------------
# arc_xnx2_1.tcl   layout of arc_xnx2_1 (Magic)
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. magic draw.tcl]
cd [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Columns: output inverters, pass devices under the restoring pull-ups with
# the B inverter, then the A inverter and the B buffer
# ----------------------------------------------------------------------------

begin_cell arc_xnx2_1 {
    {c XN XN}
    {g xi xi 0.74 1.12}
    {c VSS VDD 1}
    {g xni xni 0.74 1.12}
    {c X X}
    {b}
    {c bn -}
    {s 0.24}
    {g A - 0.50 0}
    {c xi xi}
    {g an xni 0.50 0.30}
    {s 0.085}
    {c bb VDD}
    {s 0.085}
    {g A xi 0.50 0.30}
    {c xni xni}
    {s 0.24}
    {g an - 0.50 0}
    {c bn bn}
    {g B B 0.42 0.64}
    {c VSS VDD}
    {b}
    {c an an}
    {g A A 0.42 0.64}
    {c VSS VDD}
    {g bn bn 0.42 0.64}
    {c bb bb}
}

# gap tracks of the output inverters
set low  1.44
set high 1.96

# Metal2 levels
set y_bb  0.73
set y_a   1.24
set y_an  1.66
set y_bn  2.08
set y_xni 2.50
set y_xi  2.92
set y_bn2 2.92

# ----------------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------------

gate_contact 1  $low  both  0.085
gate_contact 3  $high both -0.085
gate_contact 8  $y_a  both -0.085
gate_contact 10 $y_an  n  0.085
gate_contact 10 $y_xni p  0.085
gate_contact 14 $y_a   n -0.085
gate_contact 14 2.10   p -0.085
gate_contact 17 $y_an both -0.085
gate_contact 19 $y_an both  0.085
gate_contact 23 $y_a  both  0.085
gate_contact 25 $y_bn both -0.085

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# XN, X, xi, xni, bn, an and bb straps
foreach index {0 4 9 15 18 22 26} {
    strap $index
}

# Vias on a pad beside a strap sit 0.04 um further out, clear of the strap.

# xi: pass node, pull-up gate and XN inverter
set x1 [expr {[px 1] + 0.04}]
via $x1 $low
m1 $x1 1.295 [expr {[cx 2] + 0.10}] 1.585
m2h $low [cx 0] $x1
m2v [cx 0] $low $y_xi
via [cx 9] $y_xi
m2h $y_xi [cx 0] [cx 9]
m1h 2.10 [cx 9] [px 14]

# xni: pass node, pull-up gate and X inverter
set x3 [expr {[px 3] - 0.04}]
via $x3 $high v v
m1 [expr {[cx 2] - 0.10}] 1.815 $x3 2.105
m2 [expr {$x3 - 0.10}] $high [expr {$x3 + 0.10}] [expr {$y_xni + 0.10}]
via [cx 15] $y_xni
m2h $y_xni $x3 [cx 15]
m1h $y_xni [px 10] [cx 15]

# A: pass gates and A inverter
foreach {index offset} {8 -0.04 14 -0.04 23 0.04} {
    set x($index) [expr {[px $index] + $offset}]
    via $x($index) $y_a
}
foreach index {8 14} {
    landing $x($index) [expr {$y_a - 0.145}] [expr {$y_a + 0.285}]
}
m2h $y_a $x(8) $x(23)

# an: A inverter to pass gates
foreach {index offset} {10 0.04 17 -0.04} {
    set x($index) [expr {[px $index] + $offset}]
    via $x($index) $y_an
    landing $x($index) 1.30 [expr {$y_an + 0.145}]
}
via [cx 22] $y_an
m2h $y_an $x(10) [cx 22]

# bn: B inverter to pass devices and buffer. The buffer's branch climbs
# to y_bn2 before it crosses column 20, where B takes a router's Via1.
m1v [cx 6] 0.60 [expr {$y_bn + 0.145}]
via [cx 6] $y_bn
via [cx 18] $y_bn
m2h $y_bn [cx 6] [cx 18]
via [cx 18] $y_bn2
set x25 [expr {[px 25] - 0.04}]
via $x25 $y_bn
landing $x25 [expr {$y_bn - 0.145}] 2.40
m2v $x25 $y_bn $y_bn2
m2h $y_bn2 [cx 18] $x25

# bb: buffer to pass devices
via [cx 12] $y_bb
landing [cx 12] 0.40 0.875
via [cx 26] $y_bb
m2h $y_bb [cx 12] [cx 26]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

pin A [expr {[px 23] - 0.08}] [expr {$y_a - 0.12}] [expr {[cx 24] + 0.08}] [expr {$y_a + 0.12}]
pin_also A metal2 [expr {$x(8) - 0.145}] [expr {$y_a - 0.10}] [expr {$x(23) + 0.145}] [expr {$y_a + 0.10}]
m1  [expr {[px 19] - 0.08}] [expr {$y_an - 0.15}] [expr {[cx 20] + 0.08}] [expr {$y_an + 0.15}]
m1  [expr {[cx 20] - 0.145}] [expr {$y_an - 0.15}] [expr {[cx 20] + 0.145}] 2.40
pin B [expr {[cx 20] - 0.145}] [expr {$y_an - 0.15}] [expr {[cx 20] + 0.145}] 1.99

# B's own Metal2 between the an and bn wires, which a router reaches by
# Via2 and leaves no room for a Via1 of its own beside the an wire
set y_b 2.15
via [cx 20] $y_b v v
m2 [expr {[cx 20] - 0.10}] 1.97 [expr {[cx 20] + 0.145}] 2.61
pin_also B metal2 [expr {[cx 20] - 0.10}] 1.97 [expr {[cx 20] + 0.145}] 2.61
pin X  [expr {[cx 4] - 0.08}] 0.60 [expr {[cx 4] + 0.08}] 3.20 output
pin XN [expr {[cx 0] - 0.08}] 0.60 [expr {[cx 0] + 0.08}] 3.20 output

exit [end_cell arc_xnx2_1]

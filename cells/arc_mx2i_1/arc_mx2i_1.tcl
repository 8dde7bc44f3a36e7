# ----------------------------------------------------------------------------
# arc_mx2i_1.tcl   layout of arc_mx2i_1 (Magic)
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. magic draw.tcl]
cd [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Columns: output and S inverters, pass gates, A1 and A0 inverters
# ----------------------------------------------------------------------------

begin_cell arc_mx2i_1 {
    {c X X}
    {g m m 0.74 1.12}
    {c VSS VDD}
    {g S S 0.42 0.64}
    {c sn sn}
    {b}
    {c a0n a1n}
    {g sn sn 0.50 0.70}
    {c m m}
    {g S S 0.50 0.70}
    {c ~ a0n}
    {b n}
    {c a1n a1n}
    {g A1 A1 0.42 0.64}
    {c VSS VDD}
    {g A0 A0 0.42 0.64}
    {c a0n a0n}
}

# gap tracks and Metal2 levels
set low   1.44
set high  1.96
set nlev  0.73
set plev1 2.75
set plev2 3.16

# ----------------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------------

gate_contact 1  $low  both  0.085
gate_contact 3  $high both -0.085
gate_contact 7  $high both -0.085
gate_contact 9  $high both  0.085
gate_contact 13 $high both  0.085
gate_contact 15 $low  both -0.085

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# X, sn, m, a1n and a0n straps
foreach index {0 4 8 12 16} {
    strap $index
}

# Vias on a pad beside a strap sit 0.04 um further out, clear of the strap.

# m: pass node to the output inverter
set x [expr {[px 1] + 0.04}]
via $x $low
m1v $x 1.02 $low
via [cx 8] $low
m2h $low $x [cx 8]

# S: inverter and pass gates
set x3 [expr {[px 3] - 0.04}]
set x9 [expr {[px 9] + 0.04}]
via $x3 $high
via $x9 $high
m1v $x9 $high 2.40
m2h $high $x3 $x9

# sn: inverter to pass gates
m1h $high [cx 4] [px 7]

# a0n: inverter to pass gates
via [cx 6] $nlev
m1v [cx 6] 0.46 0.99
via [cx 16] $nlev
m2h $nlev [cx 6] [cx 16]
via [cx 10] $plev2
via [cx 16] $plev2
m2h $plev2 [cx 10] [cx 16]

# a1n: inverter to pass gates
via [cx 6] $plev1
via [cx 12] $plev1
m2h $plev1 [cx 6] [cx 12]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

pin A0 3.75 [expr {$low - 0.11}] [expr {[px 15] + 0.08}] [expr {$low + 0.11}]
pin A1 3.75 [expr {$high - 0.12}] [expr {[px 15] + 0.08}] [expr {$high + 0.12}]
pin S  0.55 [expr {$high - 0.12}] [expr {[px 3] + 0.08}] [expr {$high + 0.12}]
pin X  [expr {[cx 0] - 0.08}] 0.60 [expr {[cx 0] + 0.08}] 3.20 output

exit [end_cell arc_mx2i_1]

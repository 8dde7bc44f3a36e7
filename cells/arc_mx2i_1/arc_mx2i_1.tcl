# ----------------------------------------------------------------------------
# arc_mx2i_1.tcl   layout of arc_mx2i_1 (Magic)
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. magic passpair.tcl]
cd [file dirname [file normalize [info script]]]

# multiplexer: the pass pair chooses the inverted A0 or A1 by S
pass_pair_cell arc_mx2i_1 m S a0n a1n A0 A1 0

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

pin A0 3.75 [expr {$low_track - 0.11}] [expr {[px 15] + 0.08}] [expr {$low_track + 0.11}]
pin A1 3.75 [expr {$high_track - 0.12}] [expr {[px 15] + 0.08}] [expr {$high_track + 0.12}]
pin S  0.55 [expr {$high_track - 0.12}] [expr {[px 3] + 0.08}] [expr {$high_track + 0.12}]
pin_also S metal2 {*}$select_wire
pin X  [expr {[cx 0] - 0.08}] 0.60 [expr {[cx 0] + 0.08}] 3.20 output

exit [end_cell arc_mx2i_1]

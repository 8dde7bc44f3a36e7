# ----------------------------------------------------------------------------
# arc_xor2_1.tcl   layout of arc_xor2_1 (Magic)
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. magic passpair.tcl]
cd [file dirname [file normalize [info script]]]

# exclusive OR: the pass pair chooses A or its complement by B
pass_pair_cell arc_xor2_1 xn B an ab A an 1

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

pin A 3.75 [expr {$low_track - 0.11}] [expr {[px 15] + 0.08}] [expr {$low_track + 0.11}]
pin B 0.55 [expr {$high_track - 0.12}] [expr {[px 3] + 0.08}] [expr {$high_track + 0.12}]
pin_also B metal2 {*}$select_wire
pin X [expr {[cx 0] - 0.08}] 0.60 [expr {[cx 0] + 0.08}] 3.20 output

exit [end_cell arc_xor2_1]

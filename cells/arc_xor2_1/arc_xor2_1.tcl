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

pass_pair_pins

exit [end_cell arc_xor2_1]

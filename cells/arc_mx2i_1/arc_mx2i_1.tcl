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

pass_pair_pins

exit [end_cell arc_mx2i_1]

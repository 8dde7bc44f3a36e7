# ----------------------------------------------------------------------------
# hash.tcl   prints the inputs hash of a project copy
# ----------------------------------------------------------------------------
#
# tclsh hash.tcl ROOT CORNER CELL ...

set argv [lassign $argv root corner]
lappend auto_path [file join $root tcl]
package require arithcells::char
puts [arithcells::char::hex [arithcells::char::inputs_hash $corner $argv]]

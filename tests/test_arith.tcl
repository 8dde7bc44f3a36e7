# ----------------------------------------------------------------------------
# test_arith.tcl   command line errors and a missing layout
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
set tclsh [info nameofexecutable]

# ----------------------------------------------------------------------------
# Usage
# ----------------------------------------------------------------------------

lassign [run $tclsh [file join $root arith.tcl] frobnicate] status stdout stderr
check {$status != 0} "unknown verb exits non-zero"
check {[string match *usage:* $stderr]} "unknown verb prints the usage"

lassign [run $tclsh [file join $root arith.tcl]] status stdout stderr
check {$status != 0} "no verb exits non-zero"
check {[string match *usage:* $stderr]} "no verb prints the usage"

lassign [run $tclsh [file join $root arith.tcl] lvs no_such_cell] status stdout stderr
check {$status != 0} "lvs of an unknown cell exits non-zero"
check {[line_count $stderr] == 1 && [string match *no_such_cell* $stderr]} \
    "lvs of an unknown cell prints one line"

# ----------------------------------------------------------------------------
# Missing layout, on a copy of the project
# ----------------------------------------------------------------------------

set copy [project_copy]
set cell arc_xor2_1
file mkdir [file join $copy cells $cell]
file delete [file join $copy cells $cell $cell.mag]
foreach name {arc_xor2_1 arc_xnx2_1} {
    set netlist [file join $copy cells $name $name.spice]
    if {![file exists $netlist]} {
        file mkdir [file dirname $netlist]
        set fd [open $netlist w]
        puts $fd ".subckt $name A B X VDD VSS\n.ends"
        close $fd
    }
}
set views [file join $copy views]
set before [snapshot $views]

lassign [run $tclsh [file join $copy arith.tcl] lvs $cell] status stdout stderr
check {$status != 0} "lvs without a layout exits non-zero"
check {[line_count $stderr] == 1 && [string match *$cell.mag* $stderr]} \
    "lvs without a layout prints one line naming the file"
check {[snapshot $views] eq $before} "lvs without a layout leaves views untouched"

# a cell counted as drawn whose layout is missing
lassign [run make -C $copy cells DRAWN=$cell] status stdout stderr
check {$status != 0} "make cells without a layout exits non-zero"
check {[string match "*error: cells/$cell/$cell.mag missing*" $stderr]} \
    "make cells without a layout names the file"
check {[snapshot $views] eq $before} "make cells without a layout leaves views untouched"
check {![file exists [file join $copy build gds]]} "make cells without a layout runs no magic"

# ----------------------------------------------------------------------------
# char: an unknown corner and a missing netlist
# ----------------------------------------------------------------------------

lassign [run $tclsh [file join $copy arith.tcl] char arc_xor2_1 -corner nokit] status stdout stderr
check {$status != 0} "char at an unknown corner exits non-zero"
check {[line_count $stderr] == 1 && [string match *nokit* $stderr]} \
    "char at an unknown corner prints one line naming it"

lassign [run $tclsh [file join $copy arith.tcl] char no_such_cell -corner tt] status stdout stderr
check {$status != 0 && [line_count $stderr] == 1} "char of an unknown cell fails in one line"

lassign [run $tclsh [file join $copy arith.tcl] char arc_xor2_1 -corner tt] status stdout stderr
check {$status != 0} "char without an extracted netlist exits non-zero"
check {[line_count $stderr] == 1 && [string match *build/extracted/arc_xor2_1.spice* $stderr]} \
    "char without an extracted netlist names it"
check {[snapshot $views] eq $before} "char without a netlist leaves views untouched"

file delete -force $copy
finish

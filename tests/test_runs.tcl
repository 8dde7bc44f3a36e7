# ----------------------------------------------------------------------------
# test_runs.tcl   characterisation run counts against their bounds
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root tcl]
package require arithcells::char

# A cell of two inputs sweeps every state of every pin over the 25 points
# and adds one operating point a state: 2 x 2 x 25 + 4 = 104 runs, as the
# plan counts. A wider cell scans every state at three points and sweeps
# at most every state, so its runs are bounded by its pins and states.
proc bound {inputs} {
    set count [llength $inputs]
    set states [expr {1 << ($count - 1)}]
    if {$count <= 2} {
        return [expr {$count * $states * 25 + (1 << $count)}]
    }
    return [expr {$count * $states * (3 + 25) + (1 << $count)}]
}

check {[bound {A B}] == 104} "two inputs: 104 runs"
check {[bound {A0 A1 S}] == 344} "three inputs: at most 344 runs"
check {[bound {X1 X2 X3 X4 CI}] == 2272} "five inputs: at most 2272 runs"

foreach cell [arithcells::cells] {
    set inputs [arithcells::cell $cell inputs]
    set jobs [arithcells::char::jobs $cell]
    set names [lmap job $jobs {lindex $job 0}]
    check {[llength [lsort -unique $names]] == [llength $names]} "$cell: job names are unique"
    check {"leakage" in $names} "$cell: a leakage job"
    if {[llength $inputs] <= 2} {
        set planned [expr {25 * ([llength $jobs] - 1) + (1 << [llength $inputs])}]
        check {$planned == [bound $inputs]} "$cell: $planned runs planned"
    } else {
        check {[llength $jobs] == [llength $inputs] + 1} "$cell: one job a pin"
    }

    # finished jobs at tt, where make lib has run
    foreach job $jobs {
        set name [lindex $job 0]
        set path [file join $root build char tt $cell $name result.tcl]
        if {![file exists $path]} continue
        set result [arithcells::char::read_job tt $cell $name]
        if {[dict get $result kind] ne "pin"} continue
        set states [expr {1 << ([llength $inputs] - 1)}]
        set chosen [llength [dict get $result chosen]]
        check {[dict get $result scanned] == 3 * $states} "$cell $name: every state scanned at three points"
        check {$chosen >= 1 && $chosen <= $states} "$cell $name: $chosen of $states states swept"
        check {[dict get $result runs] == [dict get $result scanned] + 25 * $chosen} \
            "$cell $name: runs are the scan and the sweeps"
    }
}

# a garbled job result fails
set copy [project_copy]
set folder [file join $copy build char tt arc_xor2_1 A_B0]
file mkdir $folder
set fd [open [file join $folder result.tcl] w]
puts $fd "kind"
close $fd
set script [file join $copy read.tcl]
set fd [open $script w]
puts $fd "lappend auto_path [file join $copy tcl]; package require arithcells::char; arithcells::char::read_job tt arc_xor2_1 A_B0"
close $fd
lassign [run [info nameofexecutable] $script] status stdout stderr
check {$status != 0 && [string match *garbled* $stderr]} "a garbled job result fails"
file delete -force $copy

finish

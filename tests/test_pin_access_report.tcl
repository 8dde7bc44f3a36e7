# ----------------------------------------------------------------------------
# test_pin_access_report.tcl   committed pin access report of the full array
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl pin_access.tcl]

set lefs [lsort [glob -nocomplain -directory [file join $root views lef] arc_*.lef]]
check {[llength $lefs] > 0} "committed LEF views found: [llength $lefs]"
set problem [pin_access::report_problem $pin_access::report $lefs]
if {$problem eq ""} {
    check 1 "runs/pin_access.txt matches its inputs"
} else {
    check 0 "runs/pin_access.txt is stale, run make pin-access ($problem)"
}

set cells {}
catch {dict get [pin_access::read_report $pin_access::report] cells} cells
foreach lef $lefs {
    set cell [lindex [pin_access::lef_macro $lef] 0]
    check {[dict exists $cells $cell] && [lindex [dict get $cells $cell] 2] == 0} \
        "$cell: no miss in runs/pin_access.txt"
}

finish

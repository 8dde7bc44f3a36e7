# ----------------------------------------------------------------------------
# test_corners.tcl   committed corner Liberty against its inputs hash
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root tcl]
package require arithcells::char

# hash and cell names recorded in a committed Liberty file
proc recorded {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {![regexp {inputs sha256 ([0-9a-f]{64})} $text -> hash]} {
        error "[file tail $path] records no inputs hash"
    }
    set cells [regexp -all -inline {\n\s*cell \(([A-Za-z0-9_]+)\)} $text]
    return [list $hash [lmap {match name} $cells {set name}]]
}

foreach {corner stem} {ff arithcells_fast_1p32V_m40C sf arithcells_sf_1p20V_25C fs arithcells_fs_1p20V_25C} {
    set path [file join $root views lib $stem.lib]
    check {[file exists $path]} "$stem.lib is committed"
    if {![file exists $path]} continue
    if {[catch {recorded $path} found]} {
        check 0 $found
        continue
    }
    lassign $found hash cells
    check {[llength $cells] > 0} "$stem.lib names its cells"
    if {[catch {arithcells::char::hex [arithcells::char::inputs_hash $corner $cells]} now]} {
        check 0 "$stem.lib: the hash of its inputs can't be made: $now"
        continue
    }
    if {$now ne $hash} {
        puts "$stem.lib is older than its inputs; run make corners and commit views/lib"
    }
    check {$now eq $hash} "$stem.lib matches its inputs"
}

# a garbled record fails
set garbled [file join [file dirname [file normalize [info script]]] cases char garbled_corner.lib]
check {[catch {recorded $garbled}]} "a file with no inputs hash fails"

finish

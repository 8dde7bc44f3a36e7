# ----------------------------------------------------------------------------
# test_layouts.tcl   committed layouts against their drawing scripts
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# the saved file without its timestamp
proc layout_text {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return [regsub -line {^timestamp [0-9]+$} $text {}]
}

# ----------------------------------------------------------------------------
# Each script, run on a copy, draws the committed layout exactly
# ----------------------------------------------------------------------------

set copy [project_copy]
file copy [file join $root magic] [file join $copy magic]
set scripts [lsort [glob -nocomplain [file join $copy cells * *.tcl]]]
check {[llength $scripts] >= 2} "drawing scripts found"

foreach script $scripts {
    set name [file rootname [file tail $script]]
    set mag [file join [file dirname $script] $name.mag]
    set committed [file join $root cells $name $name.mag]
    file delete $mag
    lassign [run magic -dnull -noconsole -rcfile $rcfile $script] status stdout stderr
    check {$status == 0} "$name draws with no DRC error"
    check {[file exists $mag] && [layout_text $mag] eq [layout_text $committed]} \
        "$name.mag is what its script draws"
    check {[regexp {string MASKHINTS_PSD -14 352 [0-9]+ 720} [layout_text $mag]]} \
        "$name.mag carries the pSD band"
}

# ----------------------------------------------------------------------------
# A script whose layout breaks a rule exits non-zero
# ----------------------------------------------------------------------------

set script [file join $copy cells arc_xor2_1 arc_xor2_1.tcl]
set fd [open $script]
set text [read $fd]
close $fd
# Metal1 0.05 um right of the X strap of column 0. The box is placed by
# the script's own column and rule values, so it follows a redraw.
set fault {m1 [expr {[cx 0] + $::rule(m1_width) / 2 + 0.05}] 2.0 \
    [expr {[cx 0] + $::rule(m1_width) * 1.5 + 0.05}] 2.4}
set text [string map [list "exit \[end_cell" "$fault\nexit \[end_cell"] $text]
check {[string first $fault $text] >= 0} "the spacing fault is placed in the script"
set fd [open $script w]
puts -nonewline $fd $text
close $fd
lassign [run magic -dnull -noconsole -rcfile $rcfile $script] status stdout stderr
check {$status != 0} "a spacing fault makes the script fail"
check {[string match *M1.b* $stderr]} "the failure names the rule"

file delete -force $copy
finish

# ----------------------------------------------------------------------------
# test_char_step.tcl   grid-point time steps against a 1 ps reference
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root tcl]
package require arithcells::char

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                 arithcells-char-step-[pid]]
set corner  tt
set cell    arc_xor2_1
set pin     A
set state   {B 0}
file delete -force $scratch

# The diagonal meets every row and column once; the corners add the
# fastest edge at 0.3 pF and the slowest at 1 fF.
set chosen {0 0  1 1  2 2  3 3  4 4  0 4  4 0}

# With exactly 1 ps, ngspice 45 stops with "timestep too small" at a
# breakpoint on several grid points of this cell, so the reference runs
# at 0.99 ps.
set reference_step 0.00099

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set planned {}
set fine    {}
foreach {i j} $chosen {
    set plan [arithcells::char::plan $corner [lindex $arithcells::char::slews $i] \
                  [lindex $arithcells::char::loads $j]]
    lappend planned [list $i $j $plan]
    dict set plan step $reference_step
    lappend fine [list $i $j $plan]
}

proc measure_all {name points} {
    set folder [file join $::scratch $name]
    arithcells::spice::run $folder [arithcells::char::sweep_deck $::corner $::cell $::pin $::state $points]
    set result [dict create]
    foreach point $points {
        lassign $point i j plan
        set waves [arithcells::spice::read_waves [file join $folder point_${i}_$j]]
        dict set result $i,$j [arithcells::char::measure $::corner $::cell $::pin $::state $plan $waves]
    }
    return $result
}

if {[catch {
    set coarse    [measure_all planned $planned]
    set reference [measure_all fine $fine]
} message]} {
    check 0 "the time-step runs could not run: $message"
    file delete -force $scratch
    finish
}

# ----------------------------------------------------------------------------
# Delay and slew within 1 ps or 2 % of the slew
# ----------------------------------------------------------------------------

set rows    {}
set columns {}
foreach point $planned {
    lassign $point i j plan
    lappend rows $i
    lappend columns $j
    foreach direction {rise fall} {
        set edge [dict get $reference $i,$j $direction outputs X]
        set tolerance [expr {max(0.001, 0.02 * [dict get $edge slew])}]
        foreach quantity {delay slew} {
            set value [dict get $coarse $i,$j $direction outputs X $quantity]
            set wanted [dict get $edge $quantity]
            check [expr {abs($value - $wanted) <= $tolerance}] \
                [format "%d,%d step %.4f ns, A %s, X %s %.2f ps against %.2f ps, within %.2f ps" \
                     $i $j [dict get $plan step] $direction $quantity \
                     [expr {$value * 1e3}] [expr {$wanted * 1e3}] [expr {$tolerance * 1e3}]]
        }
    }
}
check {[lsort -unique $rows] eq {0 1 2 3 4} && [lsort -unique $columns] eq {0 1 2 3 4}} \
    "every row and column of the grid is compared"

file delete -force $scratch
finish

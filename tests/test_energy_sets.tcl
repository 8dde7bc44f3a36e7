# ----------------------------------------------------------------------------
# test_energy_sets.tcl   compressor energy tables against one simulated edge
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root tcl]
package require arithcells::char
package require arithcells::liberty

# For pin X1 of arc_cmp42_1 at tt, the centre of the grid: each set of
# outputs that an X1 edge switches has its own when, and the tables of the
# set's outputs must add up to the edge energy within 10 %. The edge is
# simulated here again for every state of the set, over a 12 ns window,
# and the largest is taken, because a table holds its set's largest state.

set cell   arc_cmp42_1
set pin    X1
set corner tt
set point  {2 2}
set library [file join $root views lib arithcells_typ_1p20V_25C.lib]

if {[catch {arithcells::liberty::read_tables $library} tables] || ![dict exists $tables $cell]} {
    check 0 "$cell is in the tt Liberty"
    finish
}
set vdd [dict get [arithcells::spice::corner $corner] vdd]
set inputs [arithcells::cell $cell inputs]
set others [lsearch -all -inline -not -exact $inputs $pin]
lassign $point i j
set slew [lindex $arithcells::char::slews $i]
set load [lindex $arithcells::char::loads $j]

# sets: when -> outputs with their rise and fall tables at the point
set sets [dict create]
foreach group [dict get $tables $cell power] {
    if {[dict get $group related] ne $pin} continue
    set n [expr {$i * 5 + $j}]
    dict set sets [dict get $group when] [dict get $group pin] \
        [list [lindex [dict get $group rise_power] $n] [lindex [dict get $group fall_power] $n]]
}
check {[dict size $sets] >= 2} "X1 has a power group for each of several sets"

# one transient over every state, rising X1, a long quiet window
set plan [arithcells::char::plan $corner $slew $load]
dict set plan t2 12.05
dict set plan stop 24.05
set states [arithcells::char::vectors $others]
set runs {}
set k 0
foreach state $states {
    lappend runs [list state_$k $state $plan]
    incr k
}
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] energy-sets-[pid]]
arithcells::spice::run $folder [arithcells::char::scan_deck $corner $cell $pin $runs]

set energy [dict create]
set k 0
foreach state $states {
    set waves [arithcells::spice::read_waves [file join $folder state_$k]]
    set times [lmap t [dict get $waves time] {expr {$t * 1e9}}]
    set supply [lmap current [dict get $waves i(vvdd)] {expr {-$current}}]
    set drawn [expr {$vdd * [arithcells::wave::integral $times $supply 0.05 12.05] * 1e3}]
    set charge 0.0
    foreach output [arithcells::char::outputs $cell] {
        set wave [dict get $waves v([string tolower $output])]
        set swing [expr {[arithcells::wave::at $times $wave 12.05] - [arithcells::wave::at $times $wave 0.05]}]
        set charge [expr {$charge + $load * $vdd * max(0.0, $swing)}]
    }
    dict set energy [arithcells::char::condition $state] [expr {$drawn - $charge}]
    incr k
}
file delete -force $folder

# each set: its states, its outputs' tables for a rising X1, the edge
dict for {when outputs} $sets {
    set members {}
    foreach state $states {
        if {$when eq "" || [string first "([arithcells::char::condition $state])" $when] >= 0} {
            lappend members $state
        }
    }
    check {[llength $members] > 0} "set '$when' names states"
    if {[llength $members] == 0} continue
    set measured [tcl::mathfunc::max {*}[lmap state $members {dict get $energy [arithcells::char::condition $state]}]]
    set total 0.0
    set state [lindex $members 0]
    dict for {output values} $outputs {
        set direction [arithcells::char::output_edge $cell $pin $state $output rise]
        set total [expr {$total + ($direction eq "rise" ? [lindex $values 0] : [lindex $values 1])}]
    }
    set outputs_text [join [dict keys $outputs] ,]
    puts [format "set %-8s %2d states: tables %.2f fJ, edge %.2f fJ" $outputs_text [llength $members] [expr {$total * 1e3}] [expr {$measured * 1e3}]]
    check {abs($total - $measured) <= 0.10 * $measured} "the $outputs_text tables add up to the edge within 10 %"
}

finish

# ----------------------------------------------------------------------------
# test_liberty_call.tcl   char-lib on fixed job results of arc_xor2_1
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root tcl]
package require arithcells::liberty
source [file join $root tests cases liberty_call xor_tt.tcl]

set tclsh  [info nameofexecutable]
set stem   arithcells_typ_1p20V_25C
set vdd    1.2
set cell   arc_xor2_1

# ----------------------------------------------------------------------------
# A copy with the results, a stand-in netlist and an ngspice that runs nothing
# ----------------------------------------------------------------------------

set copy [project_copy]
file mkdir [file join $copy build extracted]
file copy [file join $root tests cases char pin_cap.spice] \
    [file join $copy build extracted $cell.spice]
write_xor_results $copy
write_fake_ngspice [file join $copy bin]
set env(PATH) "[file join $copy bin]:$env(PATH)"
set liberty [file join $copy build lib $stem.lib]

# char-lib as the Makefile calls it, from the root of the copy
proc char_lib {} {
    file delete -force [file join $::copy build lib]
    set here [pwd]
    cd $::copy
    set result [run $::tclsh arith.tcl char-lib tt build/lib/$::stem.lib $::cell]
    cd $here
    return $result
}

proc near {a b} {
    return [expr {abs($a - $b) <= 1e-5 * max(abs($b), 1e-12)}]
}

proc near_lists {left right} {
    if {[llength $left] != [llength $right]} {
        return 0
    }
    foreach a $left b $right {
        if {![near $a $b]} {
            return 0
        }
    }
    return 1
}

# ----------------------------------------------------------------------------
# Expected tables, from the fixed results alone
# ----------------------------------------------------------------------------

# a quantity of one job's input edge over the grid, row by row
proc grid {job edge quantity} {
    set values {}
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set point [xor_edge $job $edge $i $j]
            if {$quantity eq "energy"} {
                lappend values [expr {[dict get $point energy] - [leaked $job $edge]}]
            } else {
                lappend values [dict get $point outputs X $quantity]
            }
        }
    }
    return $values
}

# leakage energy over an edge's window, pJ
proc leaked {job edge} {
    set pin [dict get $::xor_jobs $job pin]
    set state [dict get $::xor_jobs $job state]
    set levels [expr {$edge eq "rise" ? {0 1} : {1 0}}]
    set currents {}
    foreach level $levels {
        set values [dict merge $state [dict create $pin $level]]
        lappend currents [dict get $::xor_currents [dict get $values A][dict get $values B]]
    }
    return [expr {0.5 * [tcl::mathop::+ {*}$currents] * $::vdd * $::xor_window * 1e3}]
}

# a copy of a dict with one value replaced
proc with {value keys new} {
    dict set value {*}$keys $new
    return $value
}

proc larger {left right} {
    return [lmap a $left b $right {expr {max($a, $b)}}]
}

# ----------------------------------------------------------------------------
# The library
# ----------------------------------------------------------------------------

lassign [char_lib] status stdout stderr
check {$status == 0 && $stderr eq ""} "char-lib writes the library ($stderr)"
check {[file exists $liberty]} "$stem.lib is written"
if {![file exists $liberty]} {
    file delete -force $copy
    finish
}
set text [read_text $liberty]
check {[string match "*library ($stem) \{*" $text]} "library is named after its file"
check {[string match "*nom_voltage : 1.2;*" $text] && [string match "*nom_temperature : 25;*" $text]} \
    "tt supply and temperature"
check {[regexp {inputs sha256 [0-9a-f]{64}\M} $text]} "comment records the inputs hash"
check {[regexp -all {\n  cell \(} $text] == 1} "one cell"

set tables [arithcells::liberty::read_tables $liberty]
set back [dict get $tables $cell]
regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [read_text [file join $root views lef $cell.lef]] -> width height
check {[near [dict get $back area] [expr {$width * $height}]]} "area from the committed LEF"

# leakage of each state, pW
set states {"!A&!B" 00 "!A&B" 01 "A&!B" 10 "A&B" 11}
set total 0.0
foreach {when bits} $states {
    set value [expr {[dict get $xor_currents $bits] * $vdd * 1e12}]
    set total [expr {$total + $value}]
    set found [find_group [dict get $back leakage] when $when]
    check {$found ne "" && [near [dict get $found value] $value]} \
        "leakage when $when is [format %.6g $value] pW"
}
check {[near [dict get $back cell_leakage_power] [expr {$total / 4}]]} "cell leakage is the mean"

# input capacitance, the largest charge over states at the capacitance point
foreach pin {A B} jobs {{A_B0 A_B1} {B_A0 B_A1}} {
    foreach edge {rise fall} {
        set charges [lmap job $jobs {lindex [dict get $xor_jobs $job $edge] 4}]
        set expected [expr {[tcl::mathfunc::max {*}$charges] / $vdd}]
        check {[near [dict get $back pins $pin ${edge}_capacitance] $expected]} \
            "$pin ${edge}_capacitance from the larger charge"
        set capacitance($edge) $expected
    }
    check {[near [dict get $back pins $pin capacitance] [expr {max($capacitance(rise), $capacitance(fall))}]]} \
        "$pin capacitance"
}

# timing: a group for each side state and a non_unate group, from pin and state
foreach pin {A B} low {A_B0 B_A0} high {A_B1 B_A1} side {B A} {
    set groups [dict get $back timing]
    set positive [find_group $groups related $pin sense positive_unate when "!$side"]
    set negative [find_group $groups related $pin sense negative_unate when $side]
    set merged   [find_group $groups related $pin sense non_unate when ""]
    check {$positive ne "" && $negative ne "" && $merged ne ""} "X from $pin has three groups"
    if {$positive eq "" || $negative eq "" || $merged eq ""} continue
    foreach {kind edge_low edge_high quantity} {
        cell_rise       rise fall delay
        rise_transition rise fall slew
        cell_fall       fall rise delay
        fall_transition fall rise slew
    } {
        set from_low  [grid $low $edge_low $quantity]
        set from_high [grid $high $edge_high $quantity]
        check {[near_lists [dict get $positive $kind] $from_low]} "X from $pin when !$side $kind"
        check {[near_lists [dict get $negative $kind] $from_high]} "X from $pin when $side $kind"
        check {[near_lists [dict get $merged $kind] [larger $from_low $from_high]]} \
            "X from $pin non_unate $kind is the larger state at each point"
    }
}

# the crossing in the fixed results reaches the merged table
set merged [find_group [dict get $back timing] related A sense non_unate when ""]
set rise [dict get $merged cell_rise]
check {[near [lindex $rise 0] [lindex [grid A_B1 fall delay] 0]]
       && [near [lindex $rise 5] [lindex [grid A_B0 rise delay] 5]]} \
    "non_unate cell_rise takes B high at the first slew and B low at the second"

# power: one set for every state, the larger edge energy less leakage
foreach pin {A B} low {A_B0 B_A0} high {A_B1 B_A1} {
    set group [find_group [dict get $back power] pin X related $pin]
    check {$group ne "" && [dict get $group when] eq ""} "X from $pin has one power group"
    if {$group eq ""} continue
    check {[near_lists [dict get $group rise_power] [larger [grid $low rise energy] [grid $high fall energy]]]} \
        "X from $pin rise_power"
    check {[near_lists [dict get $group fall_power] [larger [grid $low fall energy] [grid $high rise energy]]]} \
        "X from $pin fall_power"
}

# cost line: four sweeps of 25 points and four operating points
set cost [file join $copy build char tt cost.$stem.txt]
check {[file exists $cost] && [regexp "^tt +$cell +104 runs +400.0 ns +7.5 s\n\$" [read_text $cost]]} \
    "cost line of 104 runs"

# ----------------------------------------------------------------------------
# A missing or garbled result stops char-lib with one line
# ----------------------------------------------------------------------------

set folder [file join $copy build char tt $cell]
set sweep [read_text [file join $folder A_B1 result.tcl]]
set leakage [read_text [file join $folder leakage result.tcl]]

set garbles [list \
    "missing leakage result" leakage {} {*leakage/result.tcl missing} \
    "truncated sweep" A_B1 [string range $sweep 0 [expr {[string length $sweep] / 2}]] \
        {*A_B1/result.tcl is garbled} \
    "sweep without points" A_B1 [dict remove $sweep points] \
        {*A_B1/result.tcl is garbled: no points 0,0 rise} \
    "sweep without its state" A_B1 [dict remove $sweep state] \
        {*A_B1/result.tcl is garbled: no state} \
    "delay that is a word" A_B1 [with $sweep {points 3,2 fall outputs X delay} fast] \
        {*A_B1/result.tcl is garbled: X delay at 3,2 'fast' is not a finite number} \
    "edge without energy" A_B1 [with $sweep {points 4,4 rise} \
        [dict remove [dict get $sweep points 4,4 rise] energy]] \
        {*A_B1/result.tcl is garbled: no energy} \
    "state of another cell" A_B1 [with $sweep state {C 1}] \
        {*A_B1/result.tcl is garbled: pin 'A' and state 'C 1' are not of arc_xor2_1} \
    "leakage without a state" leakage [with $leakage currents [dict remove $xor_currents 11]] \
        {*leakage/result.tcl is garbled: no 11} \
    "leakage current NaN" leakage [with $leakage {currents 01} NaN] \
        {*leakage/result.tcl is garbled: current 01 'NaN' is not a finite number} \
]
foreach {label job content pattern} $garbles {
    set path [file join $folder $job result.tcl]
    set original [read_text $path]
    if {$label eq "missing leakage result"} {
        file delete $path
    } else {
        write_text $path $content
    }
    lassign [char_lib] status stdout stderr
    set message [string trimright $stderr \n]
    check {$status != 0} "$label fails char-lib"
    check {[string match "error: $stem.lib: $pattern" $message] && [line_count $message] == 1} \
        "$label gives one line ($message)"
    check {![file exists $liberty]} "$label writes no library"
    write_text $path $original
}

# the results are whole again
lassign [char_lib] status stdout stderr
check {$status == 0 && [file exists $liberty]} "char-lib writes the library again"

file delete -force $copy
finish

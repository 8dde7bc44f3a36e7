# ----------------------------------------------------------------------------
# test_wave.tcl   waveform measurements and the slowest-state tables
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root tcl]
package require arithcells::wave
package require arithcells::char

proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# ----------------------------------------------------------------------------
# Crossings just either side of a threshold
# ----------------------------------------------------------------------------

set times  {0 1 2 3}
set below  {0 0.5999 0.5999 0}
set above  {0 0.6001 0.6001 0}
check {[fails {arithcells::wave::cross $times $below 0.6 rise}]} "a peak just under the level is no crossing"
check {[near [arithcells::wave::cross $times $above 0.6 rise] [expr {0.6 / 0.6001}]]} \
    "a peak just over the level crosses where the line meets it"
check {[near [arithcells::wave::cross $times $above 0.6 fall] [expr {3 - 0.6 / 0.6001}]]} \
    "the falling crossing of the same peak"
check {[fails {arithcells::wave::cross $times $above 0.6 up}]} "an unknown direction fails"
check {[fails {arithcells::wave::cross {0 1} {0} 0.6 rise}]} "unequal lists fail"

# ----------------------------------------------------------------------------
# Delay and slew of a straight ramp, and of ramps that stop short
# ----------------------------------------------------------------------------

# input 0 to 1 V between 1 and 2 ns, output 0 to 1 V between 2 and 4 ns
set times  {0 1 2 4 6}
set input  {0 0 1 1 1}
set output {0 0 0 1 1}
set edge [arithcells::wave::edge $times $input $output 1.0 rise rise 0]
check {[near [dict get $edge delay] 1.5]} "delay from 50 % to 50 %"
check {[near [dict get $edge slew] 1.2]} "slew from 20 % to 80 %"

set falling [lmap v $output {expr {1 - $v}}]
set edge [arithcells::wave::edge $times $input $falling 1.0 rise fall 0]
check {[near [dict get $edge delay] 1.5] && [near [dict get $edge slew] 1.2]} \
    "falling output, same figures"

# an output that stops just short of 80 % has no slew
set short {0 0 0 0.7999 0.7999}
check {[fails {arithcells::wave::edge $times $input $short 1.0 rise rise 0}]} \
    "an output that stops just under 80 % fails"
set enough {0 0 0 0.8001 0.8001}
check {![fails {arithcells::wave::edge $times $input $enough 1.0 rise rise 0}]} \
    "an output just over 80 % is measured"

# ----------------------------------------------------------------------------
# Settling and integrals
# ----------------------------------------------------------------------------

set times {0 1 2 3}
check {[near [arithcells::wave::settled $times {0 1.15 1.189 1.189} 1.2 0.012 0 3] 2]} \
    "settled at the first sample within the band"
check {[fails {arithcells::wave::settled $times {0 1.2 1.1879 1.1879} 1.2 0.012 0 3}]} \
    "just outside the band at the end fails"
check {[near [arithcells::wave::integral {0 1 2} {0 2 2} 0 2] 3.0]} "trapezoid integral"
check {[near [arithcells::wave::integral {0 1 2} {0 2 2} 0.5 1.5] 1.75]} \
    "integral between samples"
check {[fails {arithcells::wave::integral {0 1 2} {0 2 2} 0 3}]} "an integral past the end fails"

# ----------------------------------------------------------------------------
# Slowest state, pointwise, in both orders
# ----------------------------------------------------------------------------

set slow_centre {1 1 5 1}
set slow_corner {3 2 4 2}
set expected    {3 2 5 2}
check {[arithcells::char::pointwise_max [list $slow_centre $slow_corner]] eq $expected} \
    "pointwise maximum, first order"
check {[arithcells::char::pointwise_max [list $slow_corner $slow_centre]] eq $expected} \
    "pointwise maximum, second order"
check {[fails {arithcells::char::pointwise_max {{1 2} {1 2 3}}}]} "unequal tables fail"
check {[fails {arithcells::char::pointwise_max {}}]} "no table fails"

# Two sweeps of arc_xor2_1 pin A whose order flips across the grid: state
# !B is slower at the centre, B at every other point. The non_unate group
# must hold the pointwise maximum for rise and for fall, whatever the order.
proc sweep {state delay_rise delay_fall} {
    set points [dict create]
    for {set n 0} {$n < 25} {incr n} {
        set i [expr {$n / 5}]
        set j [expr {$n % 5}]
        # B low: X follows A; B high: X opposes A
        set up   [expr {[dict get $state B] ? "fall" : "rise"}]
        set down [expr {[dict get $state B] ? "rise" : "fall"}]
        set rise_delay [lindex $delay_rise $n]
        set fall_delay [lindex $delay_fall $n]
        set out_rise [dict create X [dict create delay [expr {$up eq "rise" ? $rise_delay : $fall_delay}] slew 0.1 direction $up]]
        set out_fall [dict create X [dict create delay [expr {$down eq "rise" ? $rise_delay : $fall_delay}] slew 0.1 direction $down]]
        dict set points $i,$j [dict create \
            rise [dict create outputs $out_rise energy 0.01 pin_charge 0.002 settle 1] \
            fall [dict create outputs $out_fall energy 0.02 pin_charge 0.002 settle 1]]
    }
    return [dict create kind sweep pin A state $state points $points runs 25 simulated 1 cpu 1]
}

set centre 12
set low_rise  [lrepeat 25 0.10]
set high_rise [lrepeat 25 0.20]
lset low_rise $centre 0.50
set low_fall  [lrepeat 25 0.30]
set high_fall [lrepeat 25 0.40]
lset high_fall $centre 0.05
set sweep_low  [sweep {B 0} $low_rise $low_fall]
set sweep_high [sweep {B 1} $high_rise $high_fall]

foreach order [list [list $sweep_low $sweep_high] [list $sweep_high $sweep_low]] name {first second} {
    lassign [arithcells::char::groups arc_xor2_1 A $order] timing power
    set groups [dict create]
    foreach group $timing {
        dict set groups [dict get $group sense]/[dict get $group when] $group
    }
    check {[lsort [dict keys $groups]] eq {negative_unate/B non_unate/ positive_unate/!B}} \
        "$name order: a group for each state and a non_unate one"
    set worst [dict get $groups non_unate/]
    check {[dict get $worst cell_rise] eq [lmap v [arithcells::char::pointwise_max [list $low_rise $high_rise]] {expr {$v}}]} \
        "$name order: non_unate rise is the pointwise maximum"
    check {[lindex [dict get $worst cell_rise] $centre] == 0.50 && [lindex [dict get $worst cell_rise] 0] == 0.20} \
        "$name order: rise takes !B at the centre and B elsewhere"
    check {[lindex [dict get $worst cell_fall] $centre] == 0.30 && [lindex [dict get $worst cell_fall] 0] == 0.40} \
        "$name order: fall takes !B at the centre and B elsewhere"
    check {[dict get $groups positive_unate/!B cell_rise] eq [lmap v $low_rise {expr {$v}}]} \
        "$name order: the !B group keeps its own table"
    check {[llength $power] == 1 && [dict get [lindex $power 0] when] eq ""} \
        "$name order: one power group, every state switching X"
}

finish

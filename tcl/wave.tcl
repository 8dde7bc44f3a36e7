# ----------------------------------------------------------------------------
# wave.tcl   crossings, settling and integrals of sampled waveforms
# ----------------------------------------------------------------------------
#
# A waveform is two equal lists, times and values, with times rising.
# Between samples the waveform is taken as a straight line.

package require Tcl 8.6
package provide arithcells::wave 1.0

namespace eval arithcells::wave {}

proc arithcells::wave::check {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "waveform needs two equal lists of at least two samples"
    }
}

# First time at or after FROM at which the waveform passes LEVEL going in
# DIRECTION (rise or fall). Fails when it never does.
proc arithcells::wave::cross {times values level direction {from -inf}} {
    check $times $values
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $from} {
            set a [expr {$sign * ($v0 - $level)}]
            set b [expr {$sign * ($v1 - $level)}]
            if {$a < 0 && $b >= 0} {
                set t [expr {$t0 + ($t1 - $t0) * (0 - $a) / ($b - $a)}]
                if {$t >= $from} {
                    return $t
                }
            }
        }
        set t0 $t1
        set v0 $v1
    }
    error "no $direction through $level after $from"
}

# value at time T
# value at time T; T may lie up to 1e-9 of the span past either end
proc arithcells::wave::at {times values t} {
    check $times $values
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {$t < $first - $slack || $t > $last + $slack} {
        error "time $t outside the waveform"
    }
    set t [expr {min(max($t, $first), $last)}]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $t} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [lindex $values end]
}

# Trapezoid integral from FROM to TO.
proc arithcells::wave::integral {times values from to} {
    check $times $values
    if {$to < $from} {
        error "integral from $from to $to runs backwards"
    }
    set slack [expr {1e-9 * ([lindex $times end] - [lindex $times 0])}]
    if {$from < [lindex $times 0] - $slack || $to > [lindex $times end] + $slack} {
        error "integral from $from to $to leaves the waveform"
    }
    set sum 0.0
    set t0 $from
    set v0 [at $times $values $from]
    foreach t1 $times v1 $values {
        if {$t1 <= $from} continue
        if {$t1 >= $to} break
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    set v1 [at $times $values $to]
    return [expr {$sum + 0.5 * ($v0 + $v1) * ($to - $t0)}]
}

# Time after which the waveform stays within BAND of TARGET, looking from
# FROM to TO. Fails when it is still outside at TO.
proc arithcells::wave::settled {times values target band from to} {
    check $times $values
    set last $from
    set outside 0
    foreach t $times v $values {
        if {$t < $from} continue
        if {$t > $to} break
        if {abs($v - $target) > $band} {
            set last $t
            set outside 1
        } elseif {$outside} {
            set last $t
            set outside 0
        }
    }
    if {abs([at $times $values $to] - $target) > $band} {
        error "not within $band of $target by $to"
    }
    return $last
}

# One output edge against one input edge: delay from the input's 50 % to
# the output's 50 %, and the output's 20 to 80 % transition, both after FROM.
proc arithcells::wave::edge {times input output vdd in_direction out_direction from} {
    set half [expr {0.5 * $vdd}]
    set t_in [cross $times $input $half $in_direction $from]
    set t_out [cross $times $output $half $out_direction $from]
    if {$out_direction eq "rise"} {
        set t20 [cross $times $output [expr {0.2 * $vdd}] rise $from]
        set t80 [cross $times $output [expr {0.8 * $vdd}] rise $t20]
        set slew [expr {$t80 - $t20}]
    } else {
        set t80 [cross $times $output [expr {0.8 * $vdd}] fall $from]
        set t20 [cross $times $output [expr {0.2 * $vdd}] fall $t80]
        set slew [expr {$t20 - $t80}]
    }
    return [dict create delay [expr {$t_out - $t_in}] slew $slew]
}

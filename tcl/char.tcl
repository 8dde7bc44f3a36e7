# ----------------------------------------------------------------------------
# char.tcl   cell characterisation with ngspice
# ----------------------------------------------------------------------------

package require Tcl 8.6
package require arithcells
package require arithcells::spice
package require arithcells::wave
package provide arithcells::char 1.0

namespace eval arithcells::char {
    # grid, ns and pF
    variable slews {0.0186 0.0966 0.3294 1.263 2.5074}
    variable loads {0.001 0.0234 0.0648 0.18 0.3}

    # time before the first edge, ns
    variable lead 0.05

    # settling band, share of the supply
    variable band 0.01

    # edge time scale of a corner against tt, for windows and steps
    variable pace {tt 1.0 ss 1.7 ff 0.8 sf 1.2 fs 1.2}

    # point where pin capacitance is read, indices into slews and loads
    variable cap_point {1 1}

    # where a wide cell's states are scanned: the centre and both 1 fF
    # corners, because the slowest state moves across the grid
    variable scan_points {{2 2} {0 0} {4 0}}
}

# ----------------------------------------------------------------------------
# Cells, netlists and states
# ----------------------------------------------------------------------------

proc arithcells::char::netlist {cell} {
    set path [file join [arithcells::root] build extracted $cell.spice]
    if {![file readable $path]} {
        error "no extracted netlist build/extracted/$cell.spice (run make cells)"
    }
    return $path
}

# port order of the extracted subcircuit
proc arithcells::char::ports {cell} {
    set text [arithcells::spice::read_file [netlist $cell]]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "build/extracted/$cell.spice has no subcircuit $cell"
    }
    return [string trim $ports]
}

# transistors in the extracted netlist
proc arithcells::char::devices {cell} {
    set text [arithcells::spice::read_file [netlist $cell]]
    return [llength [regexp -all -inline -line {^[xXmM]\S*\s.*sg13_lv_[np]mos} $text]]
}

proc arithcells::char::outputs {cell} {
    return [dict keys [arithcells::cell $cell function]]
}

# every assignment of 0 and 1 to PINS, as dicts, in counting order
proc arithcells::char::vectors {pins} {
    set result {}
    set count [llength $pins]
    for {set n 0} {$n < (1 << $count)} {incr n} {
        set vector [dict create]
        set k 0
        foreach pin $pins {
            dict set vector $pin [expr {($n >> ($count - 1 - $k)) & 1}]
            incr k
        }
        lappend result $vector
    }
    return $result
}

# Liberty condition that holds in exactly one state
proc arithcells::char::condition {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# output values for input values
proc arithcells::char::logic {cell values} {
    set result [dict create]
    dict for {pin tree} [arithcells::cell $cell trees] {
        dict set result $pin [arithcells::evaluate $tree $values]
    }
    return $result
}

# job names: PIN_B0 for pin A with B low, and leakage
proc arithcells::char::job_name {pin state} {
    set name $pin
    dict for {side value} $state {
        append name _$side$value
    }
    return $name
}

# A two-input cell has a job for each pin and state, because each state
# has a group of its own. A wider cell has one job a pin, which scans every
# state at three points and sweeps only the states that are slowest there.
proc arithcells::char::jobs {cell} {
    set inputs [arithcells::cell $cell inputs]
    set result {}
    foreach pin $inputs {
        if {[llength $inputs] > 2} {
            lappend result [list $pin $pin scan]
            continue
        }
        set others [lsearch -all -inline -not -exact $inputs $pin]
        foreach state [vectors $others] {
            lappend result [list [job_name $pin $state] $pin $state]
        }
    }
    lappend result [list leakage {} {}]
    return $result
}

proc arithcells::char::job {cell name} {
    foreach entry [jobs $cell] {
        if {[lindex $entry 0] eq $name} {
            return $entry
        }
    }
    error "$cell has no job $name"
}

# ----------------------------------------------------------------------------
# Grid points
# ----------------------------------------------------------------------------

# Times of one grid point, ns. Each edge gets a window long enough for
# every output to settle; its fixed part grows with DEVICES, the cell's
# transistor count, which stands in for the depth of its longest path. The
# maximum step follows the expected output transition, because a long step
# overstates a fast edge's slew.
proc arithcells::char::plan {corner slew load {devices 16}} {
    variable lead
    variable pace
    set scale [dict get $pace $corner]
    set ramp [expr {$slew / 0.6}]
    set transition [expr {$scale * (0.03 + 7.0 * $load)}]
    set depth [expr {0.3 * max(1.0, $devices / 16.0)}]
    set settle [expr {$scale * ($depth + 16.0 * $load) + 0.5 * $ramp}]
    set window [expr {$ramp + $settle}]
    set step [expr {min(0.05, max(0.001, $transition / 10.0))}]
    set t1 $lead
    set t2 [expr {$t1 + $window}]
    set plan [dict create slew $slew load $load ramp $ramp window $window \
                  t1 $t1 t2 $t2 stop [expr {$t2 + $window}] step $step]
    # whole femtoseconds, so the deck and the waveform agree on the ends
    dict for {key value} $plan {
        dict set plan $key [expr {round($value * 1e6) / 1e6}]
    }
    return $plan
}

proc arithcells::char::points {corner {devices 16}} {
    variable slews
    variable loads
    set result {}
    set i 0
    foreach slew $slews {
        set j 0
        foreach load $loads {
            lappend result [list $i $j [plan $corner $slew $load $devices]]
            incr j
        }
        incr i
    }
    return $result
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc arithcells::char::instance {cell} {
    return "xdut [string tolower [ports $cell]] $cell"
}

# title, corner, netlist, instance and supplies of a deck
proc arithcells::char::deck_start {corner cell title} {
    return [list "* $cell $title at $corner" \
                [arithcells::spice::header $corner] \
                ".include [netlist $cell]" \
                [instance $cell] \
                "vvdd vdd 0 {vdd}" "vvss vss 0 0"]
}

# One transient sweep: PIN pulses up at t1 and down at t2 while the other
# inputs hold STATE; the points are stepped with alterparam in one process.
proc arithcells::char::sweep_deck {corner cell pin state points} {
    set lines [deck_start $corner $cell "$pin [condition $state]"]
    set first [lindex $points 0 2]
    lappend lines ".param ramp=[dict get $first ramp]n t1=[dict get $first t1]n t2=[dict get $first t2]n cl=[dict get $first load]p"
    set node [string tolower $pin]
    lappend lines "vin $node 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)"
    dict for {side value} $state {
        lappend lines "v[string tolower $side] [string tolower $side] 0 [expr {$value ? "{vdd}" : 0}]"
    }
    lassign [loads $cell $node] load_lines probes
    lappend lines {*}$load_lines .control "set wr_singlescale" "set wr_vecnames"
    foreach point $points {
        lassign $point i j plan
        lappend lines {*}[point_lines $plan point_${i}_$j $probes]
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

# the same load on every output, and the probes of a point's waveform file
proc arithcells::char::loads {cell node} {
    set lines {}
    set probes [list v($node)]
    foreach output [outputs $cell] {
        set out [string tolower $output]
        lappend lines "cl_$out $out 0 {cl}"
        lappend probes v($out)
    }
    lappend probes i(vvdd) i(vin)
    return [list $lines $probes]
}

# control lines that run one point and write its waveforms to LABEL
proc arithcells::char::point_lines {plan label probes} {
    dict with plan {
        return [list "alterparam ramp=${ramp}n" "alterparam t1=${t1}n" \
                    "alterparam t2=${t2}n" "alterparam cl=${load}p" reset \
                    "tran ${step}n ${stop}n 0 ${step}n" \
                    "wrdata $label [join $probes { }]"]
    }
}

# Every state of the other inputs at a few points, in one process. RUNS is
# a list of {LABEL STATE PLAN}; the side inputs follow alterparam.
proc arithcells::char::scan_deck {corner cell pin runs} {
    set inputs [arithcells::cell $cell inputs]
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set lines [deck_start $corner $cell "$pin scan"]
    set first [lindex $runs 0 2]
    set params [list ramp=[dict get $first ramp]n t1=[dict get $first t1]n \
                    t2=[dict get $first t2]n cl=[dict get $first load]p]
    set node [string tolower $pin]
    lappend lines "vin $node 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)"
    foreach side $others {
        set name [string tolower $side]
        lappend params level_$name=0
        lappend lines "v$name $name 0 {level_$name}"
    }
    lappend lines ".param [join $params { }]"
    lassign [loads $cell $node] load_lines probes
    set vdd [dict get [arithcells::spice::corner $corner] vdd]
    lappend lines {*}$load_lines .control "set wr_singlescale" "set wr_vecnames"
    foreach run $runs {
        lassign $run label state plan
        dict for {side value} $state {
            lappend lines "alterparam level_[string tolower $side]=[expr {$value * $vdd}]"
        }
        lappend lines {*}[point_lines $plan $label $probes]
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

proc arithcells::char::leakage_deck {corner cell} {
    set inputs [arithcells::cell $cell inputs]
    set lines [deck_start $corner $cell leakage]
    set params {}
    foreach pin $inputs {
        set node [string tolower $pin]
        lappend params "level_$node=0"
        lappend lines "v$node $node 0 {level_$node}"
    }
    lappend lines ".param [join $params { }]" .control
    set vdd [dict get [arithcells::spice::corner $corner] vdd]
    foreach vector [vectors $inputs] {
        dict for {pin value} $vector {
            lappend lines "alterparam level_[string tolower $pin]=[expr {$value * $vdd}]"
        }
        lappend lines reset op "let supply = -i(vvdd)" \
            "echo \"leakage [join [dict values $vector] {}] \$&supply\" >> leakage.txt"
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Measurement of one point
# ----------------------------------------------------------------------------

# Both edges of one point. WAVES holds time in s, voltages, and supply and
# source currents in A; V A ns is 1000 pJ and A ns is 1000 pC. Returns, for rise and fall of the input, the
# switched outputs with delay and slew (ns), the edge energy (pJ), the
# charge drawn from the input (pC) and the settling time (ns).
proc arithcells::char::measure {corner cell pin state plan waves} {
    variable band
    set vdd [dict get [arithcells::spice::corner $corner] vdd]
    set node [string tolower $pin]
    set times [lmap t [dict get $waves time] {expr {$t * 1e9}}]
    set input [dict get $waves v($node)]
    set supply [lmap i [dict get $waves i(vvdd)] {expr {-$i}}]
    set source [dict get $waves i(vin)]
    set load [dict get $plan load]

    set result [dict create]
    foreach direction {rise fall} start [list [dict get $plan t1] [dict get $plan t2]] \
            end [list [dict get $plan t2] [dict get $plan stop]] {
        set before [dict merge $state [dict create $pin [expr {$direction eq "fall"}]]]
        set after  [dict merge $state [dict create $pin [expr {$direction eq "rise"}]]]
        set old [logic $cell $before]
        set new [logic $cell $after]

        # every output must reach its new level within the band
        set settle $start
        foreach output [outputs $cell] {
            set wave [dict get $waves v([string tolower $output])]
            set target [expr {[dict get $new $output] * $vdd}]
            if {[catch {arithcells::wave::settled $times $wave $target \
                            [expr {$band * $vdd}] $start $end} done]} {
                error "$output did not settle after the $direction of $pin in [condition $state] at slew [dict get $plan slew] ns and load $load pF: $done"
            }
            set settle [expr {max($settle, $done)}]
        }

        # switched outputs
        set switched [dict create]
        set charge 0.0
        foreach output [outputs $cell] {
            if {[dict get $old $output] == [dict get $new $output]} continue
            set wave [dict get $waves v([string tolower $output])]
            set out_direction [expr {[dict get $new $output] ? "rise" : "fall"}]
            set edge [arithcells::wave::edge $times $input $wave $vdd $direction $out_direction $start]
            dict set edge direction $out_direction
            dict set switched $output $edge
            # the supply charges a load only while it rises
            set swing [expr {[arithcells::wave::at $times $wave $end] - [arithcells::wave::at $times $wave $start]}]
            set charge [expr {$charge + $load * $vdd * max(0.0, $swing)}]
        }

        # Energy and pin charge over the whole window: internal nodes behind
        # weak pull-ups still draw current after the outputs have settled.
        set energy [edge_energy $times $supply $vdd $start $end $charge]
        set sign [expr {$direction eq "rise" ? -1.0 : 1.0}]
        set pin_charge [expr {$sign * [arithcells::wave::integral $times $source $start $end] * 1e3}]

        dict set result $direction [dict create outputs $switched energy $energy \
            pin_charge $pin_charge settle [expr {$settle - $start}] window [expr {$end - $start}]]
    }
    return $result
}

# Energy of an edge, pJ: the supply's energy from START to END less CHARGE,
# the energy (pJ) that the supply put on the loads. SUPPLY is the current
# drawn, A, against TIMES in ns. Leakage over the window is taken off later
# from the operating points of the leakage job, because the transient
# current at a single time point swings by far more than the leakage.
proc arithcells::char::edge_energy {times supply vdd start end charge} {
    set drawn [expr {$vdd * [arithcells::wave::integral $times $supply $start $end]}]
    return [expr {$drawn * 1e3 - $charge}]
}

# Leakage energy of a window, pJ: the mean of the leakage currents (A) of
# the states before and after an edge, over WINDOW ns.
proc arithcells::char::leakage_energy {vdd before after window} {
    return [expr {0.5 * ($before + $after) * $vdd * $window * 1e3}]
}

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

proc arithcells::char::folder {corner cell job} {
    return [file join [arithcells::root] build char $corner $cell $job]
}

# Runs one job and writes result.tcl in its folder.
proc arithcells::char::run_job {corner cell name} {
    lassign [job $cell $name] name pin state
    set folder [folder $corner $cell $name]
    file delete -force $folder
    file mkdir $folder
    if {$name eq "leakage"} {
        # the values go to a file of their own, because ngspice's notes on
        # stderr can land inside a line of its log
        set run [arithcells::spice::run $folder [leakage_deck $corner $cell]]
        set values [dict create]
        foreach line [split [arithcells::spice::read_file [file join $folder leakage.txt]] \n] {
            if {[regexp {^leakage ([01]+) (\S+)$} $line -> bits current]} {
                if {![string is double -strict $current]} {
                    error "leakage of $cell at $corner: '$current' is not a number"
                }
                dict set values $bits $current
            }
        }
        set inputs [arithcells::cell $cell inputs]
        if {[dict size $values] != (1 << [llength $inputs])} {
            error "leakage of $cell at $corner: [dict size $values] of [expr {1 << [llength $inputs]}] states read"
        }
        set result [dict create kind leakage currents $values runs [dict size $values] \
                        simulated 0.0 cpu [dict get $run cpu]]
    } elseif {$state eq "scan"} {
        set result [run_pin_job $corner $cell $pin $folder]
    } else {
        set points [points $corner [devices $cell]]
        set run [arithcells::spice::run $folder [sweep_deck $corner $cell $pin $state $points]]
        set measured [dict create]
        set simulated 0.0
        foreach point $points {
            lassign $point i j plan
            set waves [arithcells::spice::read_waves [file join $folder point_${i}_$j]]
            dict set measured $i,$j [measure $corner $cell $pin $state $plan $waves]
            set simulated [expr {$simulated + [dict get $plan stop]}]
            file delete [file join $folder point_${i}_$j]
        }
        set result [dict create kind sweep pin $pin state $state points $measured \
                        runs [llength $points] simulated $simulated cpu [dict get $run cpu]]
    }
    arithcells::spice::write_file [file join $folder result.tcl] $result\n
    return $result
}

# Scans every state of the other inputs at the scan points, then sweeps
# the grid for each state that is slowest at one of them in a delay, a
# transition or the energy of a set of switched outputs.
proc arithcells::char::run_pin_job {corner cell pin folder} {
    variable scan_points
    set inputs [arithcells::cell $cell inputs]
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set states [vectors $others]
    set grid [points $corner [devices $cell]]
    set runs {}
    set k 0
    foreach state $states {
        foreach point $scan_points {
            lassign $point i j
            set plan [lindex $grid [expr {$i * 5 + $j}] 2]
            lappend runs [list scan_${k}_${i}_$j $state $plan]
        }
        incr k
    }
    set scan_folder [file join $folder scan]
    set run [arithcells::spice::run $scan_folder [scan_deck $corner $cell $pin $runs]]
    set cpu [dict get $run cpu]
    set simulated 0.0
    set scanned [dict create]
    foreach entry $runs {
        lassign $entry label state plan
        set waves [arithcells::spice::read_waves [file join $scan_folder $label]]
        lassign [split $label _] word k i j
        dict set scanned $k $i,$j [measure $corner $cell $pin $state $plan $waves]
        set simulated [expr {$simulated + [dict get $plan stop]}]
        file delete [file join $scan_folder $label]
    }

    set chosen [slowest_states $cell $pin $states $scanned]
    set sweeps {}
    foreach k $chosen {
        set state [lindex $states $k]
        set sweep_folder [file join $folder [job_name $pin $state]]
        set run [arithcells::spice::run $sweep_folder [sweep_deck $corner $cell $pin $state $grid]]
        set measured [dict create]
        foreach point $grid {
            lassign $point i j plan
            set waves [arithcells::spice::read_waves [file join $sweep_folder point_${i}_$j]]
            dict set measured $i,$j [measure $corner $cell $pin $state $plan $waves]
            set simulated [expr {$simulated + [dict get $plan stop]}]
            file delete [file join $sweep_folder point_${i}_$j]
        }
        set cpu [expr {$cpu + [dict get $run cpu]}]
        lappend sweeps [dict create kind sweep pin $pin state $state points $measured]
    }
    return [dict create kind pin pin $pin sweeps $sweeps scanned [llength $runs] \
                chosen [lmap k $chosen {condition [lindex $states $k]}] \
                runs [expr {[llength $runs] + 25 * [llength $chosen]}] \
                simulated $simulated cpu $cpu]
}

# Indices of the states that are slowest at some scan point in some delay,
# transition or set energy. SCANNED maps state index and point to measure's
# result. Near states count as one: a state is added only where every
# state chosen so far is more than 1 ps and 2 % (delays and transitions) or
# 0.1 fJ and 5 % (energies) below the slowest. Both margins lie inside the
# arcs check's 5 % or 2 ps and its factor of 1.35 on energy, and they halve
# the compressor's sweeps. The first state wins a tie.
proc arithcells::char::slowest_states {cell pin states scanned} {
    variable scan_points
    set tables [dict create]
    foreach point $scan_points {
        set key [join $point ,]
        dict for {k measured} $scanned {
            set edges [dict get $measured $key]
            set switched [lsort [dict keys [dict get $edges rise outputs]]]
            foreach direction {rise fall} {
                set edge [dict get $edges $direction]
                dict for {output figures} [dict get $edge outputs] {
                    foreach quantity {delay slew} {
                        dict lappend tables "$key $output [dict get $figures direction] $quantity" \
                            [list $k [dict get $figures $quantity]]
                    }
                }
                dict lappend tables "$key energy {$switched} $direction" [list $k [dict get $edge energy]]
            }
        }
    }
    set chosen {}
    foreach name [lsort [dict keys $tables]] {
        set candidates [dict get $tables $name]
        set top [lindex $candidates 0]
        foreach candidate [lrange $candidates 1 end] {
            if {[lindex $candidate 1] > [lindex $top 1]} {
                set top $candidate
            }
        }
        set slowest [lindex $top 1]
        if {[string match "* energy *" $name]} {
            set margin [expr {max(1e-4, 0.05 * abs($slowest))}]
        } else {
            set margin [expr {max(1e-3, 0.02 * abs($slowest))}]
        }
        set covered 0
        foreach candidate $candidates {
            if {[lindex $candidate 0] in $chosen && [lindex $candidate 1] >= $slowest - $margin} {
                set covered 1
                break
            }
        }
        if {!$covered} {
            lappend chosen [lindex $top 0]
        }
    }
    return [lsort -integer -unique $chosen]
}

# A job result, checked for every key and number that the cell model
# reads, so that a damaged file stops here and not in the model.
proc arithcells::char::read_job {corner cell name} {
    set path [file join [folder $corner $cell $name] result.tcl]
    set text [arithcells::spice::read_file $path]
    set label [file join build char $corner $cell $name result.tcl]
    if {[catch {dict size $text}] || ![dict exists $text kind]} {
        error "$label is garbled"
    }
    foreach key {runs simulated cpu} {
        measured [field $text $key $label] $label $key
    }
    set kind [dict get $text kind]
    switch -- $kind {
        leakage {
            set currents [field $text currents $label]
            foreach vector [vectors [arithcells::cell $cell inputs]] {
                set bits [join [dict values $vector] {}]
                measured [field $currents $bits $label] $label "current $bits"
            }
        }
        sweep {
            check_sweep $cell $text $label
        }
        pin {
            foreach sweep [field $text sweeps $label] {
                check_sweep $cell $sweep $label
            }
        }
        default {
            error "$label is garbled: unknown kind '$kind'"
        }
    }
    return $text
}

# value under KEYS in a dict, or a garbled LABEL
proc arithcells::char::field {value keys label} {
    if {[catch {dict get $value {*}$keys} found]} {
        error "$label is garbled: no $keys"
    }
    return $found
}

# a finite number, or a garbled LABEL
proc arithcells::char::measured {value label what} {
    if {![string is double -strict $value]
            || [catch {expr {abs(double($value)) < 1e300}} bounded] || !$bounded} {
        error "$label is garbled: $what '$value' is not a finite number"
    }
    return $value
}

# a sweep's pin and state, and both edges at every grid point
proc arithcells::char::check_sweep {cell sweep label} {
    variable slews
    variable loads
    set inputs [arithcells::cell $cell inputs]
    set pin [field $sweep pin $label]
    set state [field $sweep state $label]
    set others [lsearch -all -inline -not -exact $inputs $pin]
    if {$pin ni $inputs || [catch {lsort [dict keys $state]} sides]
            || $sides ne [lsort $others]} {
        error "$label is garbled: pin '$pin' and state '$state' are not of $cell"
    }
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            foreach direction {rise fall} {
                set edge [field $sweep [list points $i,$j $direction] $label]
                foreach key {energy pin_charge window} {
                    measured [field $edge $key $label] $label "$direction $key at $i,$j"
                }
                set outputs [field $edge outputs $label]
                if {[catch {dict size $outputs}]} {
                    error "$label is garbled: outputs at $i,$j $direction"
                }
                dict for {output figures} $outputs {
                    foreach key {delay slew} {
                        measured [field $figures $key $label] $label "$output $key at $i,$j"
                    }
                    if {[field $figures direction $label] ni {rise fall}} {
                        error "$label is garbled: $output at $i,$j has no edge direction"
                    }
                }
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Cell model for the Liberty writer
# ----------------------------------------------------------------------------

# Pointwise maximum of lists of equal length.
proc arithcells::char::pointwise_max {tables} {
    if {[llength $tables] == 0} {
        error "no table to take a maximum of"
    }
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        if {[llength $table] != [llength $result]} {
            error "tables of [llength $result] and [llength $table] values"
        }
        set result [lmap a $result b $table {expr {max($a, $b)}}]
    }
    return $result
}

# cell area from its committed LEF, um2
proc arithcells::char::area {cell} {
    set path [file join [arithcells::root] views lef $cell.lef]
    set text [arithcells::spice::read_file $path]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "views/lef/$cell.lef has no SIZE"
    }
    return [expr {$width * $height}]
}

# Timing and power groups from the swept states of one pin. SWEEPS is a
# list of job results. Cells of two inputs get a group for each state with
# its condition and a non_unate group for the slowest of them, as the kit's
# two-input cells have; wider cells get one group a pin and output.
proc arithcells::char::groups {cell pin sweeps} {
    variable slews
    variable loads
    set size [expr {[llength $slews] * [llength $loads]}]
    set inputs [arithcells::cell $cell inputs]
    set timing {}
    set power {}

    # tables of each state: output, output edge, delay or slew
    set found [dict create]
    set energy [dict create]
    foreach sweep $sweeps {
        set state [dict get $sweep state]
        set key [condition $state]
        for {set n 0} {$n < $size} {incr n} {
            set i [expr {$n / [llength $loads]}]
            set j [expr {$n % [llength $loads]}]
            set point [dict get $sweep points $i,$j]
            foreach direction {rise fall} {
                set edge [dict get $point $direction]
                set outputs [dict get $edge outputs]
                dict set energy $key $direction $n [list [dict keys $outputs] [dict get $edge energy]]
                dict for {output measured} $outputs {
                    set out [dict get $measured direction]
                    set sense [expr {$out eq $direction ? "positive_unate" : "negative_unate"}]
                    dict set found $output $key sense $sense
                    dict set found $output $key state $state
                    foreach quantity {delay slew} {
                        set values {}
                        if {[dict exists $found $output $key $out,$quantity]} {
                            set values [dict get $found $output $key $out,$quantity]
                        }
                        lappend values [dict get $measured $quantity]
                        dict set found $output $key $out,$quantity $values
                    }
                }
            }
        }
    }

    # timing groups
    foreach output [outputs $cell] {
        if {![dict exists $found $output]} continue
        set states [dict get $found $output]
        set senses [lsort -unique [lmap {key entry} $states {dict get $entry sense}]]
        set per_state [expr {[llength $inputs] == 2 && [llength $senses] > 1}]
        if {$per_state} {
            dict for {key entry} $states {
                lappend timing [timing_group $output $pin [dict get $entry sense] $key [list $entry]]
            }
        }
        set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        lappend timing [timing_group $output $pin $sense "" [dict values $states]]
    }

    # Power: states grouped by the outputs an edge switches; each output
    # of a set carries the set's largest edge energy over its size.
    # The when of a set names every state of the other inputs that switches
    # it, swept or not; its tables come from the swept states among them.
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set members [dict create]
    foreach state [vectors $others] {
        set switched {}
        foreach output [outputs $cell] {
            if {[output_edge $cell $pin $state $output rise] ne "none"} {
                lappend switched $output
            }
        }
        dict lappend members [lsort $switched] [condition $state]
    }
    set sets [dict create]
    dict for {switched names} $members {
        set keys [lmap key $names {
            if {![dict exists $energy $key]} continue
            set key
        }]
        if {[llength $keys] == 0} {
            error "$cell $pin: no swept state switches {$switched}"
        }
        dict set sets $switched [list $names $keys]
    }
    dict for {switched entry} $sets {
        lassign $entry names keys
        set when [expr {[dict size $sets] == 1 ? "" : [join [lmap key $names {string cat ( $key )}] |]}]
        if {[llength $switched] == 0} {
            set group [dict create pin $pin related $pin when $when]
            foreach direction {rise fall} {
                set tables [lmap key $keys {table_of $energy $key $direction $size 1}]
                dict set group ${direction}_power [pointwise_max $tables]
            }
            lappend power $group
            continue
        }
        foreach output $switched {
            set group [dict create pin $output related $pin when $when]
            foreach out {rise fall} {
                set tables {}
                foreach key $keys {
                    foreach direction {rise fall} {
                        set entry [dict get $found $output $key]
                        if {[output_edge $cell $pin [dict get $entry state] $output $direction] eq $out} {
                            lappend tables [table_of $energy $key $direction $size [llength $switched]]
                        }
                    }
                }
                dict set group ${out}_power [pointwise_max $tables]
            }
            lappend power $group
        }
    }
    return [list $timing $power]
}

# edge energies of one state and input edge over DIVISOR
proc arithcells::char::table_of {energy key direction size divisor} {
    set result {}
    for {set n 0} {$n < $size} {incr n} {
        lappend result [expr {[lindex [dict get $energy $key $direction $n] 1] / double($divisor)}]
    }
    return $result
}

# direction of OUTPUT when PIN goes DIRECTION in STATE, or none
proc arithcells::char::output_edge {cell pin state output direction} {
    set old [dict get [logic $cell [dict merge $state [dict create $pin [expr {$direction eq "fall"}]]]] $output]
    set new [dict get [logic $cell [dict merge $state [dict create $pin [expr {$direction eq "rise"}]]]] $output]
    if {$old == $new} {
        return none
    }
    return [expr {$new ? "rise" : "fall"}]
}

proc arithcells::char::timing_group {output pin sense when entries} {
    set group [dict create pin $output related $pin sense $sense when $when]
    foreach {name key} {cell_rise rise,delay rise_transition rise,slew cell_fall fall,delay fall_transition fall,slew} {
        set tables {}
        foreach entry $entries {
            if {[dict exists $entry $key]} {
                lappend tables [dict get $entry $key]
            }
        }
        if {[llength $tables] > 0} {
            dict set group $name [pointwise_max $tables]
        }
    }
    return $group
}

# A sweep's edge energies less the leakage of their windows. CURRENTS maps
# the input bits, in the cell table's order, to the supply current.
proc arithcells::char::less_leakage {cell vdd sweep currents} {
    set inputs [arithcells::cell $cell inputs]
    set pin [dict get $sweep pin]
    set state [dict get $sweep state]
    foreach level {0 1} {
        set values [dict merge $state [dict create $pin $level]]
        set bits [join [lmap input $inputs {dict get $values $input}] {}]
        set current($level) [dict get $currents $bits]
    }
    dict for {point measured} [dict get $sweep points] {
        foreach direction {rise fall} before {0 1} after {1 0} {
            set edge [dict get $measured $direction]
            set leak [leakage_energy $vdd $current($before) $current($after) [dict get $edge window]]
            dict set sweep points $point $direction energy [expr {[dict get $edge energy] - $leak}]
        }
    }
    return $sweep
}

# The whole cell at one corner from its job results.
proc arithcells::char::cell_model {corner cell} {
    variable cap_point
    set vdd [dict get [arithcells::spice::corner $corner] vdd]
    set inputs [arithcells::cell $cell inputs]
    set model [dict create name $cell area [area $cell]]
    set timing {}
    set power {}
    set pins [dict create]
    set cost [dict create runs 0 simulated 0.0 cpu 0.0]
    set leaked [read_job $corner $cell leakage]
    foreach pin $inputs {
        set sweeps {}
        foreach entry [jobs $cell] {
            lassign $entry name job_pin
            if {$job_pin ne $pin} continue
            set result [read_job $corner $cell $name]
            if {[dict get $result kind] eq "pin"} {
                foreach sweep [dict get $result sweeps] {
                    lappend sweeps [less_leakage $cell $vdd $sweep [dict get $leaked currents]]
                }
            } else {
                lappend sweeps [less_leakage $cell $vdd $result [dict get $leaked currents]]
            }
            foreach key {runs simulated cpu} {
                dict set cost $key [expr {[dict get $cost $key] + [dict get $result $key]}]
            }
        }
        lassign [groups $cell $pin $sweeps] pin_timing pin_power
        lappend timing {*}$pin_timing
        lappend power {*}$pin_power

        # largest charge over states at the capacitance point, over the swing
        set point [join $cap_point ,]
        foreach direction {rise fall} {
            set charges [lmap sweep $sweeps {dict get $sweep points $point $direction pin_charge}]
            set cap($direction) [expr {[tcl::mathfunc::max {*}$charges] / $vdd}]
        }
        dict set pins $pin [dict create direction input \
            capacitance [expr {max($cap(rise), $cap(fall))}] \
            rise_capacitance $cap(rise) fall_capacitance $cap(fall)]
    }
    foreach output [outputs $cell] {
        dict set pins $output [dict create direction output \
            function [dict get [arithcells::cell $cell function] $output]]
    }

    # leakage, pW
    set result $leaked
    set leakage {}
    foreach vector [vectors $inputs] {
        set bits [join [dict values $vector] {}]
        lappend leakage [dict create when [condition $vector] \
            value [expr {[dict get $result currents $bits] * $vdd * 1e12}]]
    }
    foreach key {runs simulated cpu} {
        dict set cost $key [expr {[dict get $cost $key] + [dict get $result $key]}]
    }
    dict set model leakage $leakage
    dict set model pins $pins
    dict set model timing $timing
    dict set model power $power
    return [list $model $cost]
}

# ----------------------------------------------------------------------------
# Libraries, cost and the inputs hash
# ----------------------------------------------------------------------------

# sources whose change must remake every Liberty file
proc arithcells::char::sources {} {
    set root [arithcells::root]
    return [lmap name {tcl/arithcells.tcl tcl/spice.tcl tcl/wave.tcl tcl/char.tcl tcl/liberty.tcl cells/cells.tcl} {
        file join $root $name
    }]
}

# One SHA-256 over everything a corner's Liberty is made from: the
# netlists without comment lines, the characteriser's sources, the
# function table, the corner's settings, the kit's model files and the
# ngspice version.
proc arithcells::char::inputs_hash {corner cells} {
    package require sha256
    variable slews
    variable loads
    variable lead
    variable band
    variable pace
    variable cap_point
    set token [sha2::SHA256Init]
    foreach cell [lsort $cells] {
        set lines [split [arithcells::spice::read_file [netlist $cell]] \n]
        set kept [lsearch -all -inline -not -regexp $lines {^\s*\*}]
        sha2::SHA256Update $token "netlist $cell\n[join $kept \n]\n"
    }
    # sha256sum for the files, because tcllib's own SHA-256 takes seconds
    # a megabyte and the kit's model files hold about two
    foreach path [concat [sources] [arithcells::spice::model_files]] {
        if {![file readable $path]} {
            error "$path missing"
        }
        set digest [lindex [exec sha256sum $path] 0]
        sha2::SHA256Update $token "file [file tail $path] $digest\n"
    }
    set settings [list [arithcells::spice::corner $corner] $slews $loads $lead $band \
                      [dict get $pace $corner] $cap_point]
    sha2::SHA256Update $token "corner $corner $settings\n"
    sha2::SHA256Update $token "ngspice [ngspice_version]\n"
    return [sha2::SHA256Final $token]
}

proc arithcells::char::ngspice_version {} {
    if {[catch {exec ngspice -v} text]} {
        if {![regexp {ngspice-[0-9]+} $text]} {
            error "ngspice -v failed: $text"
        }
    }
    if {![regexp {ngspice-([0-9.]+)} $text -> version]} {
        error "ngspice -v printed no version"
    }
    return $version
}

proc arithcells::char::hex {bytes} {
    binary scan $bytes H* text
    return $text
}

# Writes the Liberty file of CELLS at CORNER to PATH, and the cost of each
# cell to build/char/CORNER/cost.txt.
proc arithcells::char::write_library {corner path cells} {
    package require arithcells::liberty
    variable slews
    variable loads
    set settings [arithcells::spice::corner $corner]
    set models {}
    set lines {}
    foreach cell $cells {
        lassign [cell_model $corner $cell] model cost
        lappend models $model
        lappend lines [format "%-4s %-14s %6d runs %10.1f ns %9.1f s" $corner $cell \
                           [dict get $cost runs] [dict get $cost simulated] [dict get $cost cpu]]
    }
    set hash [hex [inputs_hash $corner $cells]]
    set library [dict create \
        name [file rootname [file tail $path]] \
        process [dict get $settings process] \
        vdd [dict get $settings vdd] \
        temp [dict get $settings temp] \
        slews $slews loads $loads \
        comment "arithcells at $corner, made by tclsh arith.tcl char-lib from the netlists of signoff extract; inputs sha256 $hash"]
    file mkdir [file dirname $path]
    arithcells::liberty::write $path $library $models
    set folder [file join [arithcells::root] build char $corner]
    file mkdir $folder
    arithcells::spice::write_file [file join $folder cost.[file rootname [file tail $path]].txt] [join $lines \n]\n
}

# Make rules for every job of CELLS at every corner, checked before they
# are handed to make.
proc arithcells::char::make_rules {cells} {
    if {[llength $cells] == 0} {
        error "no cells"
    }
    foreach cell $cells {
        if {$cell ni [arithcells::cells]} {
            error "unknown cell $cell"
        }
        if {[llength [lsearch -all -exact $cells $cell]] > 1} {
            error "$cell listed twice"
        }
    }
    set rules {}
    set depends {$(CHAR_SOURCES)}
    foreach corner [arithcells::spice::corner_names] {
        foreach cell $cells {
            set targets {}
            foreach entry [jobs $cell] {
                set name [lindex $entry 0]
                set target build/char/$corner/$cell/$name/result.tcl
                lappend targets $target
                lappend rules "$target: build/extracted/$cell.spice $depends"
                lappend rules "\t@tclsh arith.tcl char-job $corner $cell $name"
                lappend rules ""
            }
            lappend rules "CHAR_JOBS_${corner}_$cell := [join $targets { }]" ""
            lappend rules "build/char/$corner/$cell.lib: \$(CHAR_JOBS_${corner}_$cell)"
            lappend rules "\ttclsh arith.tcl char-lib $corner \$@ $cell" ""
        }
    }
    set text [join $rules \n]\n
    check_rules $text $cells
    return $text
}

# ----------------------------------------------------------------------------
# Job list check
# ----------------------------------------------------------------------------

# Reads a job list the way make does: a rule line, its recipe lines after
# a tab, variable lines and blank lines. Returns a dict of rules (target
# to prerequisites and recipe), variables and stray lines.
proc arithcells::char::parse_rules {text} {
    set rules [dict create]
    set variables [dict create]
    set stray {}
    set target ""
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string index $line 0] eq "\t"} {
            if {$target eq ""} {
                lappend stray [list $number $line]
            } else {
                set recipe [dict get $rules $target recipe]
                lappend recipe [string range $line 1 end]
                dict set rules $target recipe $recipe
            }
            continue
        }
        set target ""
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^([A-Za-z0-9_]+) := (.*)$} $line -> variable value]} {
            dict set variables $variable $value
        } elseif {[regexp {^(\S+): (.*)$} $line -> target needs]} {
            if {[dict exists $rules $target]} {
                error "line $number: second rule for $target"
            }
            dict set rules $target [dict create needs $needs recipe {}]
        } else {
            lappend stray [list $number $line]
        }
    }
    return [dict create rules $rules variables $variables stray $stray]
}

# Every cell of CELLS must have a leakage job and a job for each input at
# every corner, each with its target, its netlist as prerequisite and one
# recipe line, the jobs variable must list exactly those targets, and no
# line may be left over.
proc arithcells::char::check_rules {text cells} {
    set parsed [parse_rules $text]
    set rules [dict get $parsed rules]
    set variables [dict get $parsed variables]

    # the jobs that a cell model reads
    set names [dict create]
    foreach cell $cells {
        set jobs [jobs $cell]
        if {[lsearch -exact -index 0 $jobs leakage] < 0} {
            error "$cell has no leakage job"
        }
        foreach pin [arithcells::cell $cell inputs] {
            if {[lsearch -exact -index 1 $jobs $pin] < 0} {
                error "$cell has no job for input $pin"
            }
        }
        dict set names $cell [lmap entry $jobs {lindex $entry 0}]
    }

    set used {}
    foreach corner [arithcells::spice::corner_names] {
        foreach cell $cells {
            set targets {}
            foreach name [dict get $names $cell] {
                set target build/char/$corner/$cell/$name/result.tcl
                set label "$corner $cell job $name"
                if {![dict exists $rules $target]} {
                    error "$label has no target line"
                }
                set rule [dict get $rules $target]
                if {"build/extracted/$cell.spice" ni [dict get $rule needs]} {
                    error "$label does not depend on build/extracted/$cell.spice"
                }
                if {[dict get $rule recipe] ne [list "@tclsh arith.tcl char-job $corner $cell $name"]} {
                    error "$label has no recipe of its own"
                }
                lappend targets $target
                lappend used $target
            }

            # jobs variable and cell library
            set variable CHAR_JOBS_${corner}_$cell
            if {![dict exists $variables $variable]} {
                error "$corner $cell has no $variable"
            }
            if {[dict get $variables $variable] ne [join $targets { }]} {
                error "$variable does not list exactly the jobs of $cell at $corner"
            }
            set library build/char/$corner/$cell.lib
            if {![dict exists $rules $library]
                    || [dict get $rules $library needs] ne "\$($variable)"
                    || [llength [dict get $rules $library recipe]] != 1} {
                error "$corner $cell has no rule for $library"
            }
            lappend used $library
        }
    }

    # leftovers
    set stray [dict get $parsed stray]
    if {[llength $stray] > 0} {
        lassign [lindex $stray 0] number line
        error "line $number is not part of a rule: [string trim $line]"
    }
    foreach target [dict keys $rules] {
        if {$target ni $used} {
            error "rule for $target, which is no job"
        }
    }
}

# ----------------------------------------------------------------------------
# run.tcl   runs the sizing benches over corners, checks results
# ----------------------------------------------------------------------------

set here  [file dirname [file normalize [info script]]]
set root  [file dirname [file dirname $here]]
set build [file join $root build sizing]
lappend auto_path [file join $root tcl]
package require arithcells::spice

set env(OMP_NUM_THREADS) 1

# input sequence of the decks, pin and new level
set steps {A 1  B 1  A 0  B 0  B 1  A 1  B 0  A 0}

# ----------------------------------------------------------------------------
# Run list
# ----------------------------------------------------------------------------

set corners   {tt ss ff}
set max_runs  20
set runs      {}

foreach corner $corners {
    lappend runs [list xor2_delay $corner {} {}]
}
foreach corner $corners {
    lappend runs [list xnx2_delay $corner {} {}]
}
foreach corner $corners {
    set nominal [dict get [arithcells::spice::corner $corner] temp]
    foreach temp {-40 125} {
        if {$temp != $nominal} {
            lappend runs [list xnx2_delay $corner $temp {}]
        }
    }
}
foreach corner {tt ss} {
    foreach cxn {1f 0.3p} {
        lappend runs [list xnx2_load $corner {} $cxn]
    }
}

# ----------------------------------------------------------------------------
# Expected levels
# ----------------------------------------------------------------------------

# input levels A B after each step
proc states {} {
    set a 0
    set b 0
    set result {}
    foreach {pin level} $::steps {
        if {$pin eq "A"} {
            set a $level
        } else {
            set b $level
        }
        lappend result [list $a $b]
    }
    return $result
}

# logic level of a probed node
proc expected {node a b} {
    set xor [expr {$a ^ $b}]
    switch -- $node {
        x - xdut_xi                  { return $xor }
        xn - xdut_xn - xdut_xni      { return [expr {1 - $xor}] }
    }
    error "no expected level for $node"
}

# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

# Runs DECK at CORNER, at TEMP when given, with CXN on XN when given.
# Returns the tag, the supply, the measurements, and the run's error.
proc run_bench {deck corner temp cxn} {
    set settings [arithcells::spice::corner $corner]
    if {$temp eq ""} {
        set temp [dict get $settings temp]
    }
    set tag [string map {- m} ${deck}_${corner}_t$temp]
    if {$cxn ne ""} {
        append tag [string map {. p} _cxn$cxn]
    }
    set folder [file join $::build $tag]
    file delete -force $folder
    file mkdir $folder

    # setup.inc: the corner's header at the run's temperature
    set lines {"* setup.inc   corner, supply and temperature"}
    foreach line [split [arithcells::spice::header $corner] \n] {
        if {[string match ".temp *" $line]} {
            set line ".temp $temp"
        }
        lappend lines $line
    }
    if {$cxn ne ""} {
        lappend lines ".param cxn=$cxn"
    }
    arithcells::spice::write_file [file join $folder setup.inc] [join $lines \n]\n

    set text [arithcells::spice::read_file [file join $::here $deck.cir]]
    set problem ""
    if {[catch {arithcells::spice::run $folder $text} result]} {
        set problem $result
        set log ""
        catch {set log [arithcells::spice::read_file [file join $folder ngspice.log]]}
    } else {
        set log [dict get $result log]
    }

    set measured [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([ds]_\w+)\s*=\s*([-+0-9.eE]+)} $line -> name value]
                && [string is double -strict $value]} {
            dict set measured $name $value
        }
    }
    set names [regexp -all -inline -line {^\.meas\s+tran\s+(\S+)} $text]
    set names [lmap {line name} $names {set name}]
    return [list $tag [dict get $settings vdd] $measured $names $problem]
}

# Delays per output, and the failures of one run.
proc check_run {vdd measured names} {
    set fails {}
    set delays [dict create]
    if {[dict size $measured] == 0} {
        return [list [list "no measurements"] $delays]
    }
    set states [states]
    dict for {name value} $measured {
        if {![regexp {^([ds])_(\w+)(\d)$} $name -> kind node step]} continue
        if {$kind eq "d"} {
            dict set delays $node $step $value
            continue
        }
        if {[catch {expected $node {*}[lindex $states $step]} level]} {
            lappend fails $level
            continue
        }
        set want [expr {$level * $vdd}]
        if {abs($value - $want) > 0.1 * $vdd} {
            lappend fails [format "%s step %d: %.3f V, want %.2f V" $node $step $value $want]
        }
    }

    # every measurement of the deck must be in the log
    foreach {kind message} {d "missing delay measurements" s "missing settled levels"} {
        foreach name $names {
            if {[string match ${kind}_* $name] && ![dict exists $measured $name]} {
                lappend fails $message
                break
            }
        }
    }
    return [list $fails $delays]
}

# ----------------------------------------------------------------------------
# All runs
# ----------------------------------------------------------------------------

if {[llength $runs] > $max_runs} {
    puts stderr "run list above limit"
    exit 1
}
file mkdir $build

set lines {}
set load  [dict create]
set bad   0
foreach entry $runs {
    lassign $entry deck corner temp cxn
    lassign [run_bench $deck $corner $temp $cxn] tag vdd measured names problem
    lassign [check_run $vdd $measured $names] fails delays
    if {$problem ne ""} {
        lappend fails $problem
    }
    incr bad [llength $fails]

    set worst {}
    foreach node [lsort [dict keys $delays]] {
        set values [dict values [dict get $delays $node]]
        lappend worst [format "%s %.1f ps" [string toupper $node] \
                           [expr {[tcl::mathfunc::max {*}$values] * 1e12}]]
    }
    lappend lines [format "%-34s %s worst %s" $tag \
                       [expr {[llength $fails] ? "FAIL" : "ok  "}] [join $worst {, }]]
    foreach message $fails {
        lappend lines "    $message"
    }
    if {$deck eq "xnx2_load"} {
        dict set load $corner $cxn [expr {[dict exists $delays x] ? [dict get $delays x] : {}}]
    }
}

# X delay against the XN load, 5 % or 2 ps, whichever is looser
foreach corner {tt ss} {
    set low  [expr {[dict exists $load $corner 1f] ? [dict get $load $corner 1f] : {}}]
    set high [expr {[dict exists $load $corner 0.3p] ? [dict get $load $corner 0.3p] : {}}]
    set ok [expr {[dict size $low] > 0
                  && [lsort [dict keys $low]] eq [lsort [dict keys $high]]}]
    set worst_ps 0.0
    set worst_pc 0.0
    dict for {step value} $low {
        set other [expr {[dict exists $high $step] ? [dict get $high $step] : 0.0}]
        set change_ps [expr {abs($other - $value) * 1e12}]
        set change_pc [expr {100.0 * $change_ps / ($value * 1e12)}]
        set worst_ps [expr {max($worst_ps, $change_ps)}]
        set worst_pc [expr {max($worst_pc, $change_pc)}]
        if {$change_ps >= 2.0 && $change_pc >= 5.0} {
            set ok 0
        }
    }
    if {!$ok} {
        incr bad
    }
    lappend lines [format "xnx2 XN load 1f->0.3p %s: X delay change max %.2f ps / %.2f %% %s" \
                       $corner $worst_ps $worst_pc [expr {$ok ? "ok" : "FAIL"}]]
}

set text [join $lines \n]\n
arithcells::spice::write_file [file join $build summary.txt] $text
puts -nonewline $text
exit [expr {$bad > 0}]

# ----------------------------------------------------------------------------
# test_char_sim.tcl   characteriser energies and capacitance against references
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root tcl]
package require arithcells::char

set cases   [file join $root tests cases char]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                 arithcells-char-sim-[pid]]
set corner  tt
set vdd     [dict get [arithcells::spice::corner $corner] vdd]
file delete -force $scratch

# Checks VALUE against REFERENCE and prints both, in the unit given.
proc compare {value reference tolerance unit message} {
    set line [format "%s: %.4f against %.4f %s, within %.4f" $message $value $reference $unit $tolerance]
    check [expr {abs($value - $reference) <= $tolerance}] $line
}

# time in ns, current drawn from vvdd in A
proc times_of {waves} {
    return [lmap t [dict get $waves time] {expr {$t * 1e9}}]
}

proc supply_of {waves} {
    return [lmap i [dict get $waves i(vvdd)] {expr {-$i}}]
}

# One sweep run of POINTS in its own folder; returns the folder.
proc sweep {name cell pin state points} {
    set folder [file join $::scratch $name]
    arithcells::spice::run $folder [arithcells::char::sweep_deck $::corner $cell $pin $state $points]
    return $folder
}

proc waves_of {folder i j} {
    return [arithcells::spice::read_waves [file join $folder point_${i}_$j]]
}

# a plan whose edges are WINDOW ns apart, for a reference of the whole edge
proc long_plan {plan window} {
    dict set plan t2 [expr {[dict get $plan t1] + $window}]
    dict set plan stop [expr {[dict get $plan t2] + $window}]
    return $plan
}

# Internal energy of an edge from START over WINDOW ns, fJ, for the
# reference: supply energy, less leakage (the mean current of the last third,
# where the cell is quiet and the solver's ringing averages out), less the
# charge that the supply put on each rising output.
proc reference_energy {waves start window load outputs} {
    set times  [times_of $waves]
    set supply [supply_of $waves]
    set end    [expr {$start + $window}]
    set drawn  [expr {$::vdd * [arithcells::wave::integral $times $supply $start $end]}]
    set quiet  [expr {$end - $window / 3.0}]
    set static [expr {[arithcells::wave::integral $times $supply $quiet $end] / ($end - $quiet)}]
    set charge 0.0
    foreach output $outputs {
        set wave [dict get $waves v([string tolower $output])]
        set swing [expr {[arithcells::wave::at $times $wave $end] - [arithcells::wave::at $times $wave $start]}]
        set charge [expr {$charge + $load * 1e-12 * $::vdd * max(0.0, $swing)}]
    }
    return [expr {(($drawn - $::vdd * $static * $window) * 1e-9 - $charge) * 1e15}]
}

# ----------------------------------------------------------------------------
# RC load by hand
# ----------------------------------------------------------------------------

# The supply charges C from 0 to VDD through R for 30 time constants and a
# second switch then discharges it to ground. The supply delivers charge C
# VDD at VDD, so it gives exactly C VDD^2 whatever R is.
proc rc_load {} {
    set capacitance 0.1
    set on   0.1
    set off  3.1
    set stop 6.1
    set deck [join [list "* RC load charged from the supply" \
        [arithcells::spice::header $::corner] \
        "vvdd vdd 0 {vdd}" \
        "vcontrol control 0 pwl(0 0 ${on}n 0 [expr {$on + 0.001}]n 1 ${off}n 1 [expr {$off + 0.001}]n 0)" \
        "rseries vdd middle 1k" \
        "scharge middle load control 0 closed_high" \
        "sdischarge load 0 0 control closed_low" \
        "cload load 0 ${capacitance}p" \
        ".model closed_high sw vt=0.5 vh=0 ron=1 roff=1e12" \
        ".model closed_low sw vt=-0.5 vh=0 ron=1k roff=1e12" \
        .control "set wr_singlescale" "set wr_vecnames" \
        "tran 1p ${stop}n 0 1p" "wrdata waves v(load) i(vvdd)" quit .endc .end] \n]\n
    set folder [file join $::scratch rc]
    arithcells::spice::run $folder $deck
    set waves  [arithcells::spice::read_waves [file join $folder waves]]
    set times  [times_of $waves]
    set supply [supply_of $waves]
    set load   [dict get $waves v(load)]

    set full   [expr {$capacitance * $::vdd ** 2}]
    set drawn  [arithcells::char::edge_energy $times $supply $::vdd $on $off 0.0]
    compare [expr {$drawn * 1e3}] [expr {$full * 1e3}] [expr {0.02 * $full * 1e3}] fJ \
        "RC charge, supply energy against C VDD^2"

    set swing  [expr {[arithcells::wave::at $times $load $off] - [arithcells::wave::at $times $load $on]}]
    set energy [arithcells::char::edge_energy $times $supply $::vdd $on $off \
                    [expr {$capacitance * $::vdd * $swing}]]
    compare [expr {$energy * 1e3}] 0.0 [expr {0.02 * $full * 1e3}] fJ \
        "RC charge, internal energy after the load charge"

    set energy [arithcells::char::edge_energy $times $supply $::vdd $off $stop 0.0]
    compare [expr {$energy * 1e3}] 0.0 [expr {0.02 * $full * 1e3}] fJ \
        "RC discharge, energy drawn from the supply"
}

# ----------------------------------------------------------------------------
# Settling window against a 30 ns window at 0.3 pF
# ----------------------------------------------------------------------------

proc settle_window {} {
    set cell  arc_xor2_1
    set state {B 0}
    set plan  [arithcells::char::plan $::corner 0.0966 0.3]
    set long  [long_plan $plan 30.0]
    set folder [sweep dr14 $cell A $state [list [list 1 4 $plan] [list 9 9 $long]]]
    set measured [arithcells::char::measure $::corner $cell A $state $plan [waves_of $folder 1 4]]
    set waves [waves_of $folder 9 9]
    foreach direction {rise fall} start [list [dict get $long t1] [dict get $long t2]] {
        set energy [expr {[dict get $measured $direction energy] * 1e3}]
        set reference [reference_energy $waves $start 30.0 0.3 X]
        compare $energy $reference [expr {max(0.05 * abs($reference), 0.5)}] fJ \
            "arc_xor2_1 A $direction, !B, slew 0.0966 ns, load 0.3 pF, settling window against 30 ns"
    }
}

# ----------------------------------------------------------------------------
# Shares of X and XN against one edge of arc_xnx2_1
# ----------------------------------------------------------------------------

# tables from the characteriser's groups, reference over 10 ns
proc output_shares {} {
    set cell   arc_xnx2_1
    set state  {B 0}
    set points [arithcells::char::points $::corner]
    set chosen {0 0 2 2}
    foreach {i j} $chosen {
        set plan [lindex $points [expr {5 * $i + $j}] 2]
        lappend points [list 9$i 9$j [long_plan $plan 10.0]]
    }
    set folder [sweep dr10 $cell A $state $points]

    set measured [dict create]
    foreach point [lrange $points 0 24] {
        lassign $point i j plan
        dict set measured $i,$j [arithcells::char::measure $::corner $cell A $state $plan [waves_of $folder $i $j]]
    }
    set result [dict create kind sweep pin A state $state points $measured]
    lassign [arithcells::char::groups $cell A [list $result]] timing power
    set tables [dict create]
    foreach group $power {
        dict set tables [dict get $group pin] $group
    }
    check {[lsort [dict keys $tables]] eq {X XN}} "arc_xnx2_1 A has power groups for X and XN"

    # with B low, X follows A and XN opposes it
    foreach {i j} $chosen {
        set n [expr {5 * $i + $j}]
        set plan [lindex $points $n 2]
        set long [long_plan $plan 10.0]
        set waves [waves_of $folder 9$i 9$j]
        foreach direction {rise fall} other {fall rise} start [list [dict get $long t1] [dict get $long t2]] {
            set x  [lindex [dict get $tables X ${direction}_power] $n]
            set xn [lindex [dict get $tables XN ${other}_power] $n]
            set shares [expr {($x + $xn) * 1e3}]
            set edge [expr {[dict get $measured $i,$j $direction energy] * 1e3}]
            check [expr {abs($x * 1e3 - $edge / 2) < 1e-9 && abs($xn * 1e3 - $edge / 2) < 1e-9}] \
                [format "arc_xnx2_1 A %s at %d,%d: X and XN each hold half of the measured %.4f fJ" $direction $i $j $edge]
            set reference [reference_energy $waves $start 10.0 [dict get $plan load] {X XN}]
            compare $shares $reference [expr {0.05 * abs($reference)}] fJ \
                [format "arc_xnx2_1 A %s, !B, slew %s ns, load %s pF, X %.4f plus XN %.4f fJ against the edge" \
                     $direction [dict get $plan slew] [dict get $plan load] [expr {$x * 1e3}] [expr {$xn * 1e3}]]
        }
    }
}

# ----------------------------------------------------------------------------
# Pin capacitance of a plain capacitor
# ----------------------------------------------------------------------------

# The stand-in netlist takes the place of the extracted arc_xor2_1 in the
# deck, so that measure reads it as that cell.
proc pin_capacitance {} {
    set cell  arc_xor2_1
    set state {B 0}
    lassign $arithcells::char::cap_point i j
    set plan [arithcells::char::plan $::corner [lindex $arithcells::char::slews $i] \
                  [lindex $arithcells::char::loads $j]]
    set deck [arithcells::char::sweep_deck $::corner $cell A $state [list [list $i $j $plan]]]
    set stand_in [file join $::cases pin_cap.spice]
    set changed [string map [list [arithcells::char::netlist $cell] $stand_in] $deck]
    check {$changed ne $deck} "the stand-in netlist replaces the extracted one"
    set folder [file join $::scratch pin_cap]
    arithcells::spice::run $folder $changed
    set measured [arithcells::char::measure $::corner $cell A $state $plan [waves_of $folder $i $j]]

    # the switches charge X from the supply and hold no charge of their own
    set load [dict get $plan load]
    set full [expr {$load * $::vdd ** 2 * 1e3}]
    foreach direction {rise fall} {
        set capacitance [expr {[dict get $measured $direction pin_charge] / $::vdd * 1e3}]
        compare $capacitance 5.0 0.1 fF "stand-in pin A $direction, capacitance from the source charge"
        compare [expr {[dict get $measured $direction energy] * 1e3}] 0.0 [expr {0.02 * $full}] fJ \
            "stand-in pin A $direction, internal energy of an ideal buffer"
    }
}

# ----------------------------------------------------------------------------
# Failing inputs
# ----------------------------------------------------------------------------

proc failing_inputs {} {
    set missing [file join $::scratch no_such_waves]
    check {[catch {arithcells::spice::read_waves $missing}]} "a missing waveform file fails"
    foreach {name about} {
        waves_word.txt  "a word in place of a number"
        waves_nan.txt   "a nan in place of a number"
        waves_inf.txt   "an inf in place of a number"
        waves_short.txt "a short row"
    } {
        check {[catch {arithcells::spice::read_waves [file join $::cases $name]}]} \
            "a waveform with $about fails"
    }
    foreach {name about} {
        error_parameter.sp "an undefined parameter"
        error_vector.sp    "a write of an unknown vector"
        error_command.sp   "a misspelled control command"
    } {
        set deck [arithcells::spice::read_file [file join $::cases $name]]
        set folder [file join $::scratch [file rootname $name]]
        check {[catch {arithcells::spice::run $folder $deck}]} "a deck with $about fails"
    }
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

foreach {section about} {
    rc_load         "RC load by hand"
    settle_window   "settling window at 0.3 pF"
    output_shares   "X and XN shares of arc_xnx2_1"
    pin_capacitance "pin capacitance"
    failing_inputs  "failing inputs"
} {
    if {[catch {$section} message]} {
        check 0 "$about could not run: $message"
    }
}

file delete -force $scratch
finish

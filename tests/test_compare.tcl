# ----------------------------------------------------------------------------
# test_compare.tcl   cell against kit bench, figures and bad inputs
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root tcl]
package require arithcells::compare
package require arithcells::liberty

set tclsh   [info nameofexecutable]
set arith   [file join $root arith.tcl]
set cases   [file join $root tests cases compare]
set results [file join $root build compare]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                 arithcells-compare-[pid]]
set kit_lef [arithcells::compare::kit_path lef/sg13g2_stdcell.lef]
file delete -force $scratch

proc near {value reference share} {
    return [expr {abs($value - $reference) <= $share * abs($reference)}]
}

# SIZE of MACRO in a LEF file, um2
proc lef_area {path macro} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    set start [string first "MACRO $macro\n" $text]
    if {$start < 0 || ![regexp -start $start {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "$path has no SIZE for $macro"
    }
    return [expr {$width * $height}]
}

# rows of a compare CSV by figure, as lists of the fields after it
proc read_csv {path} {
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    set rows [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        dict set rows [lindex $fields 0] [lrange $fields 1 end]
    }
    return $rows
}

# the kit cells the benches use, extracted once
set missing {}
foreach cell {sg13g2_xor2_1 sg13g2_xnor2_1 sg13g2_mux2_1} {
    if {![file exists [file join $root build extracted $cell.spice]]} {
        lappend missing $cell
    }
}
if {[llength $missing] > 0} {
    exec -ignorestderr [arithcells::signoff] extract [file join $root signoff arithcells.toml] \
        {*}$missing >@ stdout
}

# ----------------------------------------------------------------------------
# Worst-arc selection
# ----------------------------------------------------------------------------

set low  {delay 0.10 case low}
set high {delay 0.25 case high}
check {[dict get [arithcells::compare::worst [list $low $high] delay] case] eq "high"} \
    "worst picks the larger delay when it comes last"
check {[dict get [arithcells::compare::worst [list $high $low] delay] case] eq "high"} \
    "worst picks the larger delay when it comes first"
check {[dict get [arithcells::compare::worst [list $low {delay 0.10 case twin}] delay] case] eq "low"} \
    "worst keeps the first of equal delays"
check {[catch {arithcells::compare::worst {} delay}]} "worst of no arc fails"

# ----------------------------------------------------------------------------
# Areas
# ----------------------------------------------------------------------------

set xor [lef_area $kit_lef sg13g2_xor2_1]
set xnor [lef_area $kit_lef sg13g2_xnor2_1]
set mux [lef_area $kit_lef sg13g2_mux2_1]
set device [arithcells::compare::kit_side [file join $root compare kit_cmp42.spice]]
check {abs([dict get $device area] - (4 * $xor + 2 * $mux)) < 1e-6 && abs([dict get $device area] - 94.35) < 0.005} \
    "kit_cmp42 area [format %.4f [dict get $device area]] is 4 x [format %.4f $xor] + 2 x [format %.4f $mux] um2"
set device [arithcells::compare::kit_side [file join $root compare kit_xnx2.spice]]
check {abs([dict get $device area] - ($xor + $xnor)) < 1e-6} \
    "kit_xnx2 area [format %.4f [dict get $device area]] is [format %.4f $xor] + [format %.4f $xnor] um2"

# ----------------------------------------------------------------------------
# arc_xor2_1 against sg13g2_xor2_1 through the command line
# ----------------------------------------------------------------------------

set csv [file join $results arc_xor2_1_vs_sg13g2_xor2_1_tt.csv]
file delete $csv
lassign [run $tclsh $arith compare arc_xor2_1 sg13g2_xor2_1] status stdout stderr
check {$status == 0} "compare arc_xor2_1 sg13g2_xor2_1 exits 0"
check {[string match "*energy max*" $stdout] && [file exists $csv]} "it prints the table and writes the CSV"

if {[file exists $csv]} {
    set rows [read_csv $csv]
    set cell_area [lef_area [file join $root views lef arc_xor2_1.lef] arc_xor2_1]
    lassign [dict get $rows area] unit cell kit
    check {abs($cell - $cell_area) < 1e-4 && abs($kit - $xor) < 1e-4} \
        "CSV areas $cell and $kit um2 are the LEF sizes"

    # slowest non_unate table entry of the tt Liberty at 0.0966 ns, 0.0234 pF
    set library [arithcells::liberty::read_tables [file join $root views lib arithcells_typ_1p20V_25C.lib]]
    set slowest 0.0
    foreach group [dict get $library arc_xor2_1 timing] {
        if {[dict get $group sense] ne "non_unate"} continue
        foreach table {cell_rise cell_fall} {
            lassign [dict get $group grid $table] rows_axis columns_axis
            set i [lsearch -real $rows_axis 0.0966]
            set j [lsearch -real $columns_axis 0.0234]
            set value [lindex [dict get $group $table] [expr {$i * [llength $columns_axis] + $j}]]
            set slowest [expr {max($slowest, $value)}]
        }
    }
    lassign [dict get $rows delay] unit cell
    check {$slowest > 0 && [near $cell $slowest 0.05]} \
        "delay $cell ns is within 5 % of the Liberty's $slowest ns"
}

# ----------------------------------------------------------------------------
# Energy of a plain load
# ----------------------------------------------------------------------------

# An ideal switch buffer charges an inner 10 fF and the load from VDD on A's
# rise, so after the load's charge is taken off the edge costs C VDD^2.
set vdd [dict get [arithcells::spice::corner tt] vdd]
set expected [expr {0.01 * $vdd * $vdd * 1e3}]
set device [arithcells::compare::kit_side [file join $cases fake_buf.spice]]
foreach load {0.0234 0.3} {
    set result [arithcells::compare::bench $device tt 0.0966 $load [file join $scratch fake_$load]]
    set top [arithcells::compare::worst [dict get $result edges] energy]
    set energies [lmap edge [dict get $result edges] {dict get $edge energy}]
    check {[near [dict get $top energy] $expected 0.01] && [string match "A rise*" [dict get $top case]]} \
        "fake_buf at $load pF: rise costs [format %.3f [dict get $top energy]] fJ against C VDD^2 = $expected fJ"
    check {[llength $energies] == 2 && [near [arithcells::compare::mean $energies] [expr {$expected / 2}] 0.01]} \
        "fake_buf at $load pF: mean [format %.3f [arithcells::compare::mean $energies]] fJ over a rise and a fall"
}
set roff 1e12
check {[near [dict get $result leakage] [expr {2 * $vdd * $vdd / $roff * 1e12}] 0.01]} \
    "fake_buf leaks [dict get $result leakage] pW through two open switches"

# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

# Each must fail in one line naming WORD and leave no CSV.
proc refused {arguments csv word message} {
    file delete [file join $::results $csv]
    lassign [run $::tclsh $::arith compare {*}$arguments] status stdout stderr
    check {$status != 0 && [line_count $stderr] == 1 && [string match *$word* $stderr]
           && ![file exists [file join $::results $csv]]} \
        "$message: [string trim $stderr]"
    file delete -force [file join $::results [file rootname $csv]]
}

refused {no_such_cell sg13g2_xor2_1} no_such_cell_vs_sg13g2_xor2_1_tt.csv no_such_cell "unknown cell"
refused {arc_xor2_1 nokit_xor2_1} arc_xor2_1_vs_nokit_xor2_1_tt.csv nokit_xor2_1 "unknown kit cell"
refused {arc_xor2_1 sg13g2_xor2_1 -corner nokit} arc_xor2_1_vs_sg13g2_xor2_1_nokit.csv nokit "unknown corner"
refused [list arc_xor2_1 [file join $cases missing.spice]] arc_xor2_1_vs_missing_tt.csv missing.spice "missing netlist"
refused [list arc_xor2_1 [file join $cases stuck_buf.spice]] arc_xor2_1_vs_stuck_buf_tt.csv "did not settle" \
    "failed measurement"

lassign [run $tclsh $arith compare arc_xor2_1] status stdout stderr
check {$status != 0 && [string match *usage:* $stderr]} "compare without a kit cell prints the usage"

# missing extracted netlist, on a copy of the project
set copy [project_copy]
lassign [run $tclsh [file join $copy arith.tcl] compare arc_xor2_1 sg13g2_xor2_1] status stdout stderr
check {$status != 0 && [line_count $stderr] == 1 && [string match *build/extracted/arc_xor2_1.spice* $stderr]
       && ![file exists [file join $copy build compare]]} \
    "missing extracted netlist: [string trim $stderr]"
file delete -force $copy

file delete -force $scratch
finish

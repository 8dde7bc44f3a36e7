# ----------------------------------------------------------------------------
# test_verilog.tcl   generated models against the function table
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root tcl]
package require arithcells
set tclsh     [info nameofexecutable]
set generator [file join $root tcl verilog.tcl]
set committed [file join $root views verilog]

# ----------------------------------------------------------------------------
# Regeneration matches the committed files
# ----------------------------------------------------------------------------

set copy [project_copy]
set fresh [file join $copy fresh]
# as make verilog runs it, with the committed tt Liberty
set typical [file join $root views lib arithcells_typ_1p20V_25C.lib]
lassign [run $tclsh $generator -to $fresh -lib $typical] status stdout stderr
check {$status == 0} "generator runs"
set names [lsort [lmap path [glob -nocomplain -directory $fresh *.v] {file tail $path}]]
set kept  [lsort [lmap path [glob -nocomplain -directory $committed *.v] {file tail $path}]]
check {$names eq $kept && [llength $names] > 0} "one committed model per table cell"
foreach name $names {
    set fd [open [file join $fresh $name] rb]; set new [read $fd]; close $fd
    set old ""
    if {[file exists [file join $committed $name]]} {
        set fd [open [file join $committed $name] rb]; set old [read $fd]; close $fd
    }
    check {$new eq $old} "$name regenerates exactly"
}

# ----------------------------------------------------------------------------
# Broken tables make the generator fail
# ----------------------------------------------------------------------------

set table [file join $copy cells cells.tcl]
set fd [open $table]; set text [read $fd]; close $fd
set fd [open $table w]
puts -nonewline $fd [string map {{"!(A^B)"} {"!(A^^B"}} $text]
close $fd
lassign [run $tclsh [file join $copy tcl verilog.tcl] -to [file join $copy garbled]] \
    status stdout stderr
check {$status != 0} "garbled function makes the generator fail"
check {[line_count $stderr] == 1} "garbled function gives one line"
check {![file exists [file join $copy garbled]]} "garbled function writes nothing"

file delete $table
lassign [run $tclsh [file join $copy tcl verilog.tcl] -to [file join $copy absent]] \
    status stdout stderr
check {$status != 0} "missing table makes the generator fail"
check {[string match *cells.tcl* $stderr]} "missing table is named"
file delete -force $copy

# ----------------------------------------------------------------------------
# Simulated truth tables
# ----------------------------------------------------------------------------

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
              arithcells-sim-[pid]]
file mkdir $work
foreach cell [arithcells::cells] {
    set inputs  [arithcells::cell $cell inputs]
    set outputs [arithcells::cell $cell outputs]
    set count   [llength $inputs]
    set bench   [file join $work bench_$cell.v]
    set fd [open $bench w]
    puts $fd "module bench;"
    puts $fd "    reg  \[[expr {$count - 1}]:0\] vector;"
    puts $fd "    wire [join $outputs {, }];"
    set connections {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend connections ".[lindex $inputs $bit](vector\[$bit\])"
    }
    foreach pin $outputs {
        lappend connections ".$pin\($pin\)"
    }
    puts $fd "    $cell dut ([join $connections {, }]);"
    puts $fd "    integer index;"
    puts $fd "    initial begin"
    puts $fd "        for (index = 0; index < [expr {1 << $count}]; index = index + 1) begin"
    puts $fd "            vector = index;"
    puts $fd "            #1 \$display(\"%0d[string repeat { %b} [llength $outputs]]\", index, [join $outputs {, }]);"
    puts $fd "        end"
    puts $fd "    end"
    puts $fd "endmodule"
    close $fd
    set binary [file join $work $cell.vvp]
    lassign [run iverilog -o $binary $bench [file join $committed $cell.v]] status stdout stderr
    check {$status == 0} "$cell model compiles in iverilog"
    if {$status} continue
    lassign [run vvp -n $binary] status stdout stderr
    set expected {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set values {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set values [lindex $inputs $bit] [expr {($index >> $bit) & 1}]
        }
        set row [list $index]
        dict for {pin tree} [arithcells::cell $cell trees] {
            lappend row [arithcells::evaluate $tree $values]
        }
        lappend expected [join $row " "]
    }
    set simulated [lmap line [split [string trim $stdout] \n] {string trim $line}]
    check {$simulated eq $expected} "$cell truth table matches its function"
}
file delete -force $work
finish

# ----------------------------------------------------------------------------
# test_pin_access.tcl   router access points on every cell pin
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set platform [file join [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}] \
                  platforms ihp-sg13g2]
set cells {arc_xor2_1 arc_xnx2_1 arc_mx2i_1 arc_cmp42_1}

# signal pins of a LEF macro
proc lef_pins {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    set pins {}
    foreach {match pin} [regexp -all -inline {\n\s*PIN\s+(\S+)} $text] {
        if {$pin ni {VDD VSS}} {
            lappend pins $pin
        }
    }
    if {[llength $pins] == 0} {
        error "[file tail $path] has no signal pin"
    }
    return $pins
}

# Places two copies of each cell, one in a flipped row, ties each pin to a
# net of its own and runs OpenROAD's pin access. Returns the pins without
# an access point, as INSTANCE/PIN.
proc pins_without_access {lefs} {
    global platform
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                  pin-access-[pid]-[clock clicks]]
    file mkdir $work

    # netlist
    set lines [list "module top;"]
    set index 0
    foreach lef $lefs {
        set cell [file rootname [file tail $lef]]
        set pins [lef_pins $lef]
        foreach copy {0 1} {
            set connections {}
            foreach pin $pins {
                lappend lines "    wire n${index}_$pin;"
                lappend connections ".$pin\(n${index}_$pin\)"
            }
            lappend lines "    $cell u${index} ([join $connections {, }]);"
            incr index
        }
    }
    lappend lines "endmodule"
    set fd [open [file join $work top.v] w]
    puts $fd [join $lines \n]
    close $fd

    # placement, row 0 as drawn and row 1 flipped
    set script [list \
        "read_lef [file join $platform lef sg13g2_tech.lef]" \
        "read_lef [file join $platform lef sg13g2_stdcell.lef]"]
    foreach lef $lefs {
        lappend script "read_lef $lef"
    }
    lappend script \
        "read_verilog [file join $work top.v]" \
        "link_design top" \
        "initialize_floorplan -die_area {0 0 200 20} -core_area {0 0 200 20} -site CoreSite" \
        "source [file join $::root flow mult8 tracks.tcl]" \
        "set x 0.0" \
        "foreach inst \[\[ord::get_db_block\] getInsts\] \{" \
        "    set flip \[expr \{\[string range \[\$inst getName\] 1 end\] % 2\}\]" \
        "    \$inst setOrient \[expr \{\$flip ? \"MX\" : \"R0\"\}\]" \
        "    \$inst setLocation \[ord::microns_to_dbu \$x\] \[ord::microns_to_dbu \[expr \{\$flip ? 7.56 : 0.0\}\]\]" \
        "    \$inst setPlacementStatus PLACED" \
        "    if \{\$flip\} \{ set x \[expr \{\$x + 24.0\}\] \}" \
        "\}" \
        "pin_access" \
        "puts \"pin access finished\""
    set fd [open [file join $work access.tcl] w]
    puts $fd [join $script \n]
    close $fd

    set threads [exec nproc]
    lassign [run openroad -no_init -threads $threads -exit [file join $work access.tcl]] status stdout stderr
    file delete -force $work
    set missing [regexp -all -inline {No access point for (\S+) } $stdout$stderr]
    set result {}
    foreach {match pin} $missing {
        lappend result $pin
    }
    if {[llength $result] == 0 && ($status || ![string match "*pin access finished*" $stdout])} {
        error "pin access did not run: [string range $stdout$stderr end-400 end]"
    }
    return [lsort $result]
}

# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------

set lefs {}
foreach cell $cells {
    lappend lefs [file join $root views lef $cell.lef]
}
set missing [pins_without_access $lefs]
check {[llength $missing] == 0} "every pin of the four cells has an access point in both rows: [join $missing { }]"

# ----------------------------------------------------------------------------
# Known cases
# ----------------------------------------------------------------------------

# arc_mx2i_1 as written before S held its select wire (commit 089ec85)
set missing [pins_without_access [list [file join $root tests cases pin_access arc_mx2i_1.lef]]]
check {"u0/S" in $missing && "u1/S" in $missing} "a pin under the cell's own Metal2 is reported: [join $missing { }]"

# a missing LEF and one without pins
check {[catch {pins_without_access [list [file join $root tests cases pin_access none.lef]]}]} \
    "a missing LEF fails"
set empty [file join $root tests cases pin_access no_pins.lef]
check {[catch {pins_without_access [list $empty]} message] && [string match "*no signal pin*" $message]} \
    "a LEF without pins fails"

finish

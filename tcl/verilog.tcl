# ----------------------------------------------------------------------------
# verilog.tcl   functional Verilog models from the cell table
# ----------------------------------------------------------------------------
#
# tclsh tcl/verilog.tcl [-to DIR] [-lib LIBERTY] [CELL ...]
# Writes DIR/CELL.v for each cell, every table cell when none is named.
# DIR defaults to views/verilog under the project root. With -lib each
# model gains a specify block whose delays are read from LIBERTY.

lappend auto_path [file dirname [file normalize [info script]]]
package require arithcells

set usage   "usage: tclsh tcl/verilog.tcl \[-to DIR\] \[-lib LIBERTY\] \[CELL ...\]"
set target  [file join [arithcells::root] views verilog]
set liberty ""
set chosen  {}

# specify delays are table entries at this slew (ns) and load (pF)
set path_slew 0.0966
set path_load 0.0234

while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        -to {
            if {[llength $argv] == 0} {
                arithcells::fail $usage
            }
            set argv [lassign $argv target]
        }
        -lib {
            if {[llength $argv] == 0} {
                arithcells::fail $usage
            }
            set argv [lassign $argv liberty]
        }
        -* { arithcells::fail $usage }
        default { lappend chosen $word }
    }
}

set table [arithcells::cells]
if {[llength $chosen] == 0} {
    set chosen $table
}
foreach name $chosen {
    if {$name ni $table} {
        arithcells::fail "unknown cell $name"
    }
}

# ----------------------------------------------------------------------------
# Path delays from the Liberty
# ----------------------------------------------------------------------------

set command "tclsh tcl/verilog.tcl"
set tables  {}
if {$liberty ne ""} {
    package require arithcells::liberty
    if {[catch {arithcells::liberty::read_tables $liberty} tables]} {
        arithcells::fail [lindex [split $tables \n] 0]
    }
    set shown [file normalize $liberty]
    set prefix [arithcells::root]/
    if {[string first $prefix $shown] == 0} {
        set shown [string range $shown [string length $prefix] end]
    }
    append command " -lib $shown"
}

proc grid_index {values wanted} {
    set index 0
    foreach value $values {
        if {abs($value - $wanted) <= 1e-9 * $wanted} {
            return $index
        }
        incr index
    }
    return -1
}

# table entry at the path slew and load, or "" without that table
proc table_entry {group kind label} {
    if {![dict exists $group $kind]} {
        return ""
    }
    lassign [dict get $group grid $kind] rows columns
    set row    [grid_index $rows $::path_slew]
    set column [grid_index $columns $::path_load]
    if {$row < 0 || $column < 0} {
        arithcells::fail "$::liberty: $label $kind has no point at\
            $::path_slew ns and $::path_load pF"
    }
    return [lindex [dict get $group $kind] [expr {$row * [llength $columns] + $column}]]
}

# Each arc takes its non_unate group, and otherwise the largest value
# over its groups for each edge.
proc paths {name} {
    global liberty tables
    if {![dict exists $tables $name]} {
        arithcells::fail "$liberty has no cell $name"
    }
    set groups [dict get $tables $name timing]
    if {[llength $groups] == 0} {
        arithcells::fail "$liberty has no timing for $name"
    }
    set inputs [arithcells::cell $name inputs]
    set used {}
    set result {}
    dict for {output tree} [arithcells::cell $name trees] {
        set sources [arithcells::tree_pins $tree]
        foreach pin $inputs {
            if {$pin ni $sources} continue
            set label "$name $pin to $output"
            set arc [lmap group $groups {
                if {[dict get $group pin] ne $output || [dict get $group related] ne $pin} {
                    continue
                }
                set group
            }]
            if {[llength $arc] == 0} {
                arithcells::fail "$liberty has no timing for $label"
            }
            lappend used [list $pin $output]
            set delays {}
            foreach kind {cell_rise cell_fall} {
                set value ""
                foreach group $arc {
                    if {[dict get $group sense] eq "non_unate"} {
                        set value [table_entry $group $kind $label]
                    }
                }
                if {$value eq ""} {
                    foreach group $arc {
                        set candidate [table_entry $group $kind $label]
                        if {$candidate ne "" && ($value eq "" || $candidate > $value)} {
                            set value $candidate
                        }
                    }
                }
                if {$value eq ""} {
                    arithcells::fail "$liberty has no $kind for $label"
                }
                lappend delays $value
            }
            lappend result [list $pin $output {*}$delays]
        }
    }
    foreach group $groups {
        set arc [list [dict get $group related] [dict get $group pin]]
        if {$arc ni $used} {
            arithcells::fail "$liberty times $name [lindex $arc 0] to [lindex $arc 1],\
                which its function does not use"
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Model text
# ----------------------------------------------------------------------------

proc model {name} {
    set rule  [string repeat - 76]
    set ports [lmap pin [arithcells::cell $name pins] {
        if {$pin in {VDD VSS}} continue
        set pin
    }]
    set inputs [arithcells::cell $name inputs]
    set lines {}
    lappend lines "// generated by $::command from cells/cells.tcl; do not edit"
    lappend lines "// $rule"
    lappend lines "// $name.v   [arithcells::cell $name about]"
    lappend lines "// $rule"
    lappend lines ""
    lappend lines "`timescale 1ns/1ps"
    lappend lines ""
    lappend lines "module $name ([join $ports {, }]);"
    foreach pin $ports {
        set direction [expr {$pin in $inputs ? "input " : "output"}]
        lappend lines "    $direction $pin;"
    }
    lappend lines ""
    set width [tcl::mathfunc::max {*}[lmap pin $ports {string length $pin}]]
    dict for {pin tree} [arithcells::cell $name trees] {
        set label [format %-*s $width $pin]
        lappend lines "    assign $label = [arithcells::verilog_expression $tree];"
    }
    if {$::liberty ne ""} {
        set arcs [lmap path [paths $name] {
            lassign $path pin output rise fall
            list "($pin => $output)" [format %.6g $rise] [format %.6g $fall]
        }]
        set width [tcl::mathfunc::max {*}[lmap arc $arcs {string length [lindex $arc 0]}]]
        lappend lines ""
        lappend lines "    specify"
        foreach arc $arcs {
            lassign $arc path rise fall
            lappend lines "        [format %-*s $width $path] = ($rise, $fall);"
        }
        lappend lines "    endspecify"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

set texts {}
foreach name $chosen {
    dict set texts $name [model $name]
}
if {[catch {file mkdir $target} message]} {
    arithcells::fail "cannot create $target: $message"
}
dict for {name text} $texts {
    set fd [open [file join $target $name.v] w]
    fconfigure $fd -translation lf
    puts -nonewline $fd $text
    close $fd
}

# ----------------------------------------------------------------------------
# arith.tcl   command line for arithcells
# ----------------------------------------------------------------------------
#
# tclsh arith.tcl VERB ARGUMENTS

lappend auto_path [file join [file dirname [file normalize [info script]]] tcl]
package require arithcells
package require arithcells::spice
package require arithcells::char

set usage {usage: tclsh arith.tcl VERB ...
  lvs CELL                 run signoff extract on CELL and report its result
  char CELL -corner NAME   characterise CELL at one corner into build/char/NAME/CELL.lib
  compare CELL KIT ...     bench CELL and a kit cell or compare/NAME.spice (-corner -slew -load -map)}

proc usage_exit {} {
    puts stderr $::usage
    exit 2
}

# ----------------------------------------------------------------------------
# lvs
# ----------------------------------------------------------------------------

proc verb_lvs {arguments} {
    if {[llength $arguments] != 1} {
        usage_exit
    }
    set name [lindex $arguments 0]
    set root [arithcells::root]
    if {$name ni [arithcells::cells]} {
        arithcells::fail "unknown cell $name"
    }
    foreach view {mag spice} {
        if {![file exists [file join $root cells $name $name.$view]]} {
            arithcells::fail "cells/$name/$name.$view missing"
        }
    }
    cd $root
    set command [list [arithcells::signoff] extract signoff/arithcells.toml $name]
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            exit [lindex $code 2]
        }
        arithcells::fail "signoff extract: $message"
    }
    exit 0
}

# ----------------------------------------------------------------------------
# char
# ----------------------------------------------------------------------------

# Runs the cell's jobs through make, so that they spread over the cores,
# then writes a library of that cell alone.
proc verb_char {arguments} {
    if {[llength $arguments] != 3 || [lindex $arguments 1] ne "-corner"} {
        usage_exit
    }
    lassign $arguments name flag corner
    if {$name ni [arithcells::cells]} {
        arithcells::fail "unknown cell $name"
    }
    if {$corner ni [arithcells::spice::corner_names]} {
        arithcells::fail "unknown corner $corner"
    }
    set root [arithcells::root]
    if {![file exists [file join $root build extracted $name.spice]]} {
        arithcells::fail "build/extracted/$name.spice missing (run make cells)"
    }
    cd $root
    set target build/char/$corner/$name.lib
    set cores [exec nproc]
    if {[catch {exec make -s -j$cores CHAR_CELLS=$name $target >@ stdout 2>@ stderr}]} {
        arithcells::fail "characterisation of $name at $corner failed"
    }
    puts "wrote $target"
    exit 0
}

# one job, for make
proc verb_char_job {arguments} {
    if {[llength $arguments] != 3} {
        usage_exit
    }
    lassign $arguments corner name job
    if {[catch {arithcells::char::run_job $corner $name $job} message]} {
        arithcells::fail "$name $job at $corner: [lindex [split $message \n] 0]"
    }
    exit 0
}

# a library from finished jobs, for make
proc verb_char_lib {arguments} {
    if {[llength $arguments] < 3} {
        usage_exit
    }
    set cells [lassign $arguments corner path]
    if {[catch {arithcells::char::write_library $corner $path $cells} message]} {
        arithcells::fail "[file tail $path]: [lindex [split $message \n] 0]"
    }
    exit 0
}

# the make rules of every job
proc verb_char_jobs {arguments} {
    if {[catch {
        set rules [arithcells::char::make_rules $arguments]
        puts -nonewline $rules
        flush stdout
    } message]} {
        arithcells::fail "job list: [lindex [split $message \n] 0]"
    }
    exit 0
}

# ----------------------------------------------------------------------------
# compare
# ----------------------------------------------------------------------------

proc verb_compare {arguments} {
    package require arithcells::compare
    if {[catch {arithcells::compare::command $arguments} message options]} {
        if {[dict get $options -errorcode] eq {ARITHCELLS USAGE}} {
            usage_exit
        }
        arithcells::fail [lindex [split $message \n] 0]
    }
    exit 0
}

# ----------------------------------------------------------------------------
# Dispatch
# ----------------------------------------------------------------------------

set argv [lassign $argv verb]
switch -- $verb {
    lvs       { verb_lvs $argv }
    char      { verb_char $argv }
    char-job  { verb_char_job $argv }
    char-lib  { verb_char_lib $argv }
    char-jobs { verb_char_jobs $argv }
    compare   { verb_compare $argv }
    default   { usage_exit }
}

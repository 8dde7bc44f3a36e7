# ----------------------------------------------------------------------------
# arith.tcl   command line for arithcells
# ----------------------------------------------------------------------------
#
# tclsh arith.tcl VERB ARGUMENTS

lappend auto_path [file join [file dirname [file normalize [info script]]] tcl]
package require arithcells

set usage {usage: tclsh arith.tcl VERB ...
  lvs CELL    run signoff extract on CELL and report its result}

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
# Dispatch
# ----------------------------------------------------------------------------

set argv [lassign $argv verb]
switch -- $verb {
    lvs     { verb_lvs $argv }
    default { usage_exit }
}

# ----------------------------------------------------------------------------
# arithcells.tcl   project root, cell table and Liberty functions
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide arithcells 1.0

namespace eval arithcells {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable table {}
    variable order {}
    variable loaded 0
    namespace export root cells cell fail parse_function verilog_expression \
        evaluate signoff
}

# ----------------------------------------------------------------------------
# Messages and paths
# ----------------------------------------------------------------------------

proc arithcells::fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc arithcells::root {} {
    variable root
    return $root
}

# sign-off command, PATH first
proc arithcells::signoff {} {
    set found [auto_execok signoff]
    if {$found ne ""} {
        return [lindex $found 0]
    }
    set fallback /opt/signoff/bin/signoff
    if {[file executable $fallback]} {
        return $fallback
    }
    fail "signoff not found on PATH or in /opt/signoff/bin"
}

# ----------------------------------------------------------------------------
# Cell table
# ----------------------------------------------------------------------------

proc arithcells::load_table {} {
    variable loaded
    variable table
    variable order
    if {$loaded} {
        return
    }
    set path [file join [root] cells cells.tcl]
    if {![file readable $path]} {
        fail "cells/cells.tcl missing"
    }
    set reader [interp create -safe]
    interp alias $reader cell {} arithcells::add_cell
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        fail "cells/cells.tcl: [lindex [split $message \n] 0]"
    }
    interp delete $reader
    if {[llength $order] == 0} {
        fail "cells/cells.tcl holds no cells"
    }
    set loaded 1
}

# one table entry, checked whole
proc arithcells::add_cell {name body} {
    variable table
    variable order
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "bad cell name '$name'"
    }
    if {[dict exists $table $name]} {
        error "$name listed twice"
    }
    if {[catch {dict size $body}]} {
        error "$name: entry is not a list of keys and values"
    }
    foreach key {about pins inputs function} {
        if {![dict exists $body $key]} {
            error "$name: no $key"
        }
    }
    foreach key [dict keys $body] {
        if {$key ni {about pins inputs function}} {
            error "$name: unknown key $key"
        }
    }
    set inputs   [dict get $body inputs]
    set function [dict get $body function]
    if {[catch {dict size $function}]} {
        error "$name: function is not a list of pins and expressions"
    }
    set outputs [dict keys $function]
    set signals [concat $inputs $outputs]
    set expected [lsort [concat $signals VDD VSS]]
    if {[lsort [dict get $body pins]] ne $expected} {
        error "$name: pins are not the inputs, outputs, VDD and VSS"
    }
    set trees {}
    dict for {pin text} $function {
        if {[catch {parse_function $text} tree]} {
            error "$name: $pin = \"$text\": $tree"
        }
        foreach used [tree_pins $tree] {
            if {$used ni $inputs} {
                error "$name: $pin uses $used, which is not an input"
            }
        }
        dict set trees $pin $tree
    }
    dict set body outputs $outputs
    dict set body trees   $trees
    dict set table $name $body
    lappend order $name
    return
}

proc arithcells::cells {} {
    variable order
    load_table
    return $order
}

# key: about pins inputs outputs function trees
proc arithcells::cell {name key} {
    variable table
    load_table
    if {![dict exists $table $name]} {
        fail "unknown cell $name"
    }
    return [dict get $table $name $key]
}

# ----------------------------------------------------------------------------
# Liberty functions
# ----------------------------------------------------------------------------
#
# Precedence, highest first: ' and !, then ^, then & and *, then | and +.
# Juxtaposition as AND is not accepted. Trees are lists:
#   {pin A}  {const 0}  {not T}  {xor T T}  {and T T}  {or T T}

proc arithcells::parse_function {text} {
    variable tokens
    variable next
    set tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|\S} $text] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*|[01]|[!'^&*|+()])$} $token]} {
            error "unexpected character '$token'"
        }
        lappend tokens $token
    }
    if {[llength $tokens] == 0} {
        error "empty function"
    }
    set next 0
    set tree [parse_or]
    if {$next < [llength $tokens]} {
        error "unexpected '[lindex $tokens $next]'"
    }
    return $tree
}

proc arithcells::peek {} {
    variable tokens
    variable next
    return [lindex $tokens $next]
}

proc arithcells::take {} {
    variable tokens
    variable next
    if {$next >= [llength $tokens]} {
        error "function ends early"
    }
    set token [lindex $tokens $next]
    incr next
    return $token
}

proc arithcells::parse_or {} {
    set tree [parse_and]
    while {[peek] in {| +}} {
        take
        set tree [list or $tree [parse_and]]
    }
    return $tree
}

proc arithcells::parse_and {} {
    set tree [parse_xor]
    while {[peek] in {& *}} {
        take
        set tree [list and $tree [parse_xor]]
    }
    return $tree
}

proc arithcells::parse_xor {} {
    set tree [parse_unary]
    while {[peek] eq "^"} {
        take
        set tree [list xor $tree [parse_unary]]
    }
    return $tree
}

proc arithcells::parse_unary {} {
    if {[peek] eq "!"} {
        take
        return [list not [parse_unary]]
    }
    set tree [parse_primary]
    while {[peek] eq "'"} {
        take
        set tree [list not $tree]
    }
    return $tree
}

proc arithcells::parse_primary {} {
    set token [take]
    if {$token eq "("} {
        set tree [parse_or]
        if {[take] ne ")"} {
            error "missing ')'"
        }
        return $tree
    }
    if {$token in {0 1}} {
        return [list const $token]
    }
    if {[regexp {^[A-Za-z_]} $token]} {
        return [list pin $token]
    }
    error "unexpected '$token'"
}

proc arithcells::tree_pins {tree} {
    switch -- [lindex $tree 0] {
        pin     { return [list [lindex $tree 1]] }
        const   { return {} }
        not     { return [tree_pins [lindex $tree 1]] }
        default {
            return [lsort -unique [concat \
                [tree_pins [lindex $tree 1]] [tree_pins [lindex $tree 2]]]]
        }
    }
}

# ----------------------------------------------------------------------------
# Verilog translation and evaluation
# ----------------------------------------------------------------------------

# binary operands always in parentheses
proc arithcells::verilog_expression {tree} {
    array set operator {xor ^ and & or |}
    set kind [lindex $tree 0]
    switch -- $kind {
        pin   { return [lindex $tree 1] }
        const { return "1'b[lindex $tree 1]" }
        not   { return "~[verilog_operand [lindex $tree 1]]" }
        default {
            return "[verilog_operand [lindex $tree 1]] $operator($kind)\
                    [verilog_operand [lindex $tree 2]]"
        }
    }
}

proc arithcells::verilog_operand {tree} {
    if {[lindex $tree 0] in {pin const}} {
        return [verilog_expression $tree]
    }
    if {[lindex $tree 0] eq "not" && [lindex $tree 1 0] in {pin const}} {
        return [verilog_expression $tree]
    }
    return "([verilog_expression $tree])"
}

# values: dict of pin to 0 or 1
proc arithcells::evaluate {tree values} {
    set kind [lindex $tree 0]
    switch -- $kind {
        pin   { return [dict get $values [lindex $tree 1]] }
        const { return [lindex $tree 1] }
        not   { return [expr {1 - [evaluate [lindex $tree 1] $values]}] }
    }
    set left  [evaluate [lindex $tree 1] $values]
    set right [evaluate [lindex $tree 2] $values]
    switch -- $kind {
        xor { return [expr {$left ^ $right}] }
        and { return [expr {$left & $right}] }
        or  { return [expr {$left | $right}] }
    }
}

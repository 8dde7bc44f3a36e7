# ----------------------------------------------------------------------------
# liberty.tcl   Liberty writer and table reader
# ----------------------------------------------------------------------------

package require Tcl 8.6
package require arithcells
package provide arithcells::liberty 1.0

namespace eval arithcells::liberty {
    variable senses   {positive_unate negative_unate non_unate}
    variable delays   {cell_rise rise_transition cell_fall fall_transition}
    variable energies {rise_power fall_power}
    variable delay_template   TIMING_DELAY_5x5
    variable power_template   POWER_5x5
    variable passive_template passive_POWER_5x1
    variable lines {}
    namespace export write read_tables
}

# ----------------------------------------------------------------------------
# Checks on the writer's input
# ----------------------------------------------------------------------------

proc arithcells::liberty::keys {value context required {optional {}}} {
    if {[catch {dict size $value}]} {
        error "$context: not a list of keys and values"
    }
    foreach key $required {
        if {![dict exists $value $key]} {
            error "$context: no $key"
        }
    }
    foreach key [dict keys $value] {
        if {$key ni $required && $key ni $optional} {
            error "$context: unknown key $key"
        }
    }
}

proc arithcells::liberty::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value)) < 1e300}} bounded]} {
        return 0
    }
    return $bounded
}

proc arithcells::liberty::number {value context} {
    if {![finite $value]} {
        error "$context is not a finite number: '$value'"
    }
    return [expr {double($value)}]
}

proc arithcells::liberty::identifier {value context} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        error "$context is not a name: '$value'"
    }
    return $value
}

# five rising grid points
proc arithcells::liberty::axis {values context} {
    if {[catch {llength $values} count] || $count != 5} {
        error "$context: not a list of 5 numbers"
    }
    set previous 0.0
    foreach value $values {
        set value [number $value "$context value"]
        if {$value <= $previous} {
            error "$context: values must be positive and rising"
        }
        set previous $value
    }
    return [lmap value $values {expr {double($value)}}]
}

proc arithcells::liberty::table {values context {least {}}} {
    if {[catch {llength $values} count] || $count != 25} {
        error "$context: not exactly 25 numbers"
    }
    set result {}
    foreach value $values {
        if {![finite $value]} {
            error "$context: '$value' is not a finite number"
        }
        if {$least ne "" && $value < $least} {
            error "$context: negative value $value"
        }
        lappend result [expr {double($value)}]
    }
    return $result
}

# when and function texts use only the cell's inputs
proc arithcells::liberty::expression {text inputs context} {
    if {[string first \" $text] >= 0 || [string first \\ $text] >= 0} {
        error "$context: quote or backslash in \"$text\""
    }
    if {[catch {arithcells::parse_function $text} tree]} {
        error "$context: \"$text\": $tree"
    }
    foreach pin [arithcells::tree_pins $tree] {
        if {$pin ni $inputs} {
            error "$context: \"$text\" uses $pin, which is not an input"
        }
    }
    return $text
}

proc arithcells::liberty::group_label {cell kind group} {
    set label "$cell $kind"
    if {![catch {dict get $group pin} pin]} {
        append label " $pin"
    }
    if {![catch {dict get $group related} related]} {
        append label " from $related"
    }
    return $label
}

# ----------------------------------------------------------------------------
# Text output
# ----------------------------------------------------------------------------

# a group's when, checked against the inputs; empty where it has none
proc arithcells::liberty::group_when {group inputs label} {
    if {![dict exists $group when] || [dict get $group when] eq ""} {
        return ""
    }
    return [expression [dict get $group when] $inputs "$label when"]
}

# a group's pin and related pin must both be pins of the cell
proc arithcells::liberty::both_pins {label name pins pin related} {
    foreach one [list $pin $related] {
        if {![dict exists $pins $one]} {
            error "$label: $one is not a pin of $name"
        }
    }
}

proc arithcells::liberty::put {depth text} {
    variable lines
    lappend lines "[string repeat {  } $depth]$text"
}

proc arithcells::liberty::figure {value} {
    if {$value == 0} {
        return 0
    }
    return [format %.6g $value]
}

proc arithcells::liberty::figures {values} {
    return [join [lmap value $values {figure $value}] ", "]
}

proc arithcells::liberty::put_table {depth name template rows columns values} {
    put $depth "$name ($template) \{"
    put [expr {$depth + 1}] "index_1 (\"[figures $rows]\");"
    if {[llength $columns] > 0} {
        put [expr {$depth + 1}] "index_2 (\"[figures $columns]\");"
    }
    put [expr {$depth + 1}] "values ( \\"
    set width [llength $columns]
    set count [llength $rows]
    if {$width == 0} {
        set width $count
        set count 1
    }
    for {set row 0} {$row < $count} {incr row} {
        set first [expr {$row * $width}]
        set cells [lrange $values $first [expr {$first + $width - 1}]]
        set ending [expr {$row < $count - 1 ? ", \\" : " \\"}]
        put [expr {$depth + 2}] "\"[figures $cells]\"$ending"
    }
    put [expr {$depth + 1}] ");"
    put $depth "\}"
}

# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

proc arithcells::liberty::write {path library cells} {
    if {![regexp {^\S+\.lib$} $path]} {
        set shown [regsub -all {\s+} [string trim $path] { }]
        if {[string length $shown] > 60} {
            set shown "[string range $shown 0 56]..."
        }
        error "path '$shown' is not a .lib file name"
    }
    set text [library_text $library $cells]
    set temporary "$path.[pid].tmp"
    if {[catch {
        file mkdir [file dirname $path]
        set fd [open $temporary w]
        fconfigure $fd -translation lf -encoding utf-8
        puts -nonewline $fd $text
        close $fd
        file rename -force $temporary $path
    } message]} {
        catch {close $fd}
        catch {file delete -force $temporary}
        error "cannot write $path: [lindex [split $message \n] 0]"
    }
    return $path
}

proc arithcells::liberty::library_text {library cells} {
    variable delay_template
    variable power_template
    variable passive_template

    keys $library library {name process vdd temp slews loads comment}
    set name    [identifier [dict get $library name] "library name"]
    set process [dict get $library process]
    set vdd     [number [dict get $library vdd] "library vdd"]
    set temp    [number [dict get $library temp] "library temp"]
    set slews   [axis [dict get $library slews] "library slews"]
    set loads   [axis [dict get $library loads] "library loads"]
    set comment [string trim [dict get $library comment]]
    if {![regexp {^[A-Za-z0-9_.+-]+$} $process]} {
        error "library process is not a word: '$process'"
    }
    if {$vdd <= 0} {
        error "library vdd must be positive"
    }
    if {[regexp {["\\]|\*/} $comment]} {
        error "library comment holds a quote, a backslash or '*/'"
    }
    if {[catch {llength $cells} count]} {
        error "cells: not a list"
    }
    if {$count == 0} {
        error "cells: no cell"
    }

    set context [list slews $slews loads $loads]
    set bodies {}
    set names {}
    foreach cell $cells {
        lappend bodies [cell_lines $cell $context]
        set cell_name [dict get $cell name]
        if {$cell_name in $names} {
            error "cell $cell_name listed twice"
        }
        lappend names $cell_name
    }

    # header
    set notes [list "$name, process $process,\
        [figure $vdd] V, [figure $temp] C"]
    foreach line [split $comment \n] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend notes $line
        }
    }
    set rule [string repeat * 72]
    set text "/$rule\n\n"
    foreach note $notes {
        append text " $note\n"
    }
    append text "\n$rule/\n\n"

    variable lines
    set lines {}
    put 0 "library ($name) \{"
    put 1 "comment : \"[join $notes {; }]\";"
    put 1 "delay_model : table_lookup;"
    put 1 "capacitive_load_unit (1,pf);"
    put 1 "current_unit : \"1uA\";"
    put 1 "leakage_power_unit : \"1pW\";"
    put 1 "pulling_resistance_unit : \"1kohm\";"
    put 1 "time_unit : \"1ns\";"
    put 1 "voltage_unit : \"1V\";"
    put 1 "default_cell_leakage_power : 0;"
    put 1 "default_fanout_load : 1;"
    put 1 "default_max_capacitance : [figure [lindex $loads end]];"
    put 1 "default_max_transition : [figure [lindex $slews end]];"
    put 1 "default_output_pin_cap : 0;"
    foreach edge {fall rise} {
        put 1 "input_threshold_pct_$edge : 50;"
    }
    put 1 "nom_process : 1;"
    put 1 "nom_temperature : [figure $temp];"
    put 1 "nom_voltage : [figure $vdd];"
    foreach edge {fall rise} {
        put 1 "output_threshold_pct_$edge : 50;"
    }
    put 1 "slew_derate_from_library : 1;"
    foreach edge {fall rise} {
        put 1 "slew_lower_threshold_pct_$edge : 20;"
    }
    foreach edge {fall rise} {
        put 1 "slew_upper_threshold_pct_$edge : 80;"
    }
    put 1 "operating_conditions ($name) \{"
    put 2 "process : 1;"
    put 2 "temperature : [figure $temp];"
    put 2 "voltage : [figure $vdd];"
    put 1 "\}"
    put 1 "default_operating_conditions : $name;"

    # templates
    put 1 "lu_table_template ($delay_template) \{"
    put 2 "variable_1 : input_net_transition;"
    put 2 "variable_2 : total_output_net_capacitance;"
    put 2 "index_1 (\"[figures $slews]\");"
    put 2 "index_2 (\"[figures $loads]\");"
    put 1 "\}"
    put 1 "power_lut_template ($power_template) \{"
    put 2 "variable_1 : input_transition_time;"
    put 2 "variable_2 : total_output_net_capacitance;"
    put 2 "index_1 (\"[figures $slews]\");"
    put 2 "index_2 (\"[figures $loads]\");"
    put 1 "\}"
    put 1 "power_lut_template ($passive_template) \{"
    put 2 "variable_1 : input_transition_time;"
    put 2 "index_1 (\"[figures $slews]\");"
    put 1 "\}"
    set head $lines
    set lines {}

    append text [join $head \n] \n
    foreach body $bodies {
        append text [join $body \n] \n
    }
    append text "\}\n"
    return $text
}

proc arithcells::liberty::cell_lines {cell context} {
    variable lines
    variable senses
    variable delays
    variable energies
    variable delay_template
    variable power_template
    variable passive_template

    if {[catch {dict exists $cell name} known] || !$known} {
        keys $cell cell {name}
    }
    set name [identifier [dict get $cell name] "cell name"]
    keys $cell $name {name area leakage pins timing power}
    set area  [number [dict get $cell area] "$name area"]
    set slews [dict get $context slews]
    set loads [dict get $context loads]

    # pins
    set pins [dict get $cell pins]
    if {[catch {dict size $pins}] || [dict size $pins] == 0} {
        error "$name: pins is not a list of pins and attributes"
    }
    set inputs {}
    set outputs {}
    dict for {pin attributes} $pins {
        identifier $pin "$name pin"
        if {[catch {dict get $attributes direction} direction]} {
            error "$name pin $pin: no direction"
        }
        switch -- $direction {
            input {
                keys $attributes "$name pin $pin" \
                    {direction capacitance rise_capacitance fall_capacitance}
                lappend inputs $pin
            }
            output {
                if {![catch {dict size $attributes}]
                        && ![dict exists $attributes function]} {
                    error "$name: output $pin has no function"
                }
                keys $attributes "$name pin $pin" {direction function}
                lappend outputs $pin
            }
            default {
                error "$name pin $pin: direction '$direction' is not input or output"
            }
        }
    }

    # leakage
    set leakage [dict get $cell leakage]
    if {[catch {llength $leakage} count] || $count == 0} {
        error "$name: leakage lists no states"
    }
    set total 0.0
    set states {}
    foreach state $leakage {
        keys $state "$name leakage" {value} {when}
        set value [number [dict get $state value] "$name leakage value"]
        set when ""
        if {[dict exists $state when] && [dict get $state when] ne ""} {
            set when [expression [dict get $state when] $inputs "$name leakage when"]
        }
        set total [expr {$total + $value}]
        lappend states [list $when $value]
    }

    # timing groups, checked and kept by output
    set groups [dict create]
    set seen {}
    if {[catch {llength [dict get $cell timing]}]} {
        error "$name: timing is not a list"
    }
    foreach group [dict get $cell timing] {
        keys $group [group_label $name timing $group] {pin related sense} [concat when $delays]
        set pin     [dict get $group pin]
        set related [dict get $group related]
        set label   [group_label $name timing $group]
        both_pins $label $name $pins $pin $related
        if {$pin ni $outputs} {
            error "$label: $pin is not an output"
        }
        if {$related ni $inputs} {
            error "$label: $related is not an input"
        }
        set sense [dict get $group sense]
        if {$sense ni $senses} {
            error "$label: unknown sense '$sense'"
        }
        set when [group_when $group $inputs $label]
        set key [list $pin $related $sense $when]
        if {$key in $seen} {
            error "$label: $sense group with when \"$when\" given twice"
        }
        lappend seen $key
        set tables {}
        foreach kind $delays {
            if {[dict exists $group $kind]} {
                dict set tables $kind \
                    [table [dict get $group $kind] "$label $kind" 0]
            }
        }
        foreach {delay slew} {cell_rise rise_transition cell_fall fall_transition} {
            if {[dict exists $tables $delay] != [dict exists $tables $slew]} {
                error "$label: $delay and $slew must be given together"
            }
        }
        if {[dict size $tables] == 0} {
            error "$label: no table"
        }
        dict lappend groups $pin [list $related $sense $when $tables]
    }

    # internal power groups, by the pin they sit under
    set energy [dict create]
    set seen {}
    if {[catch {llength [dict get $cell power]}]} {
        error "$name: power is not a list"
    }
    foreach group [dict get $cell power] {
        keys $group [group_label $name power $group] {pin related} [concat when $energies]
        set pin     [dict get $group pin]
        set related [dict get $group related]
        set label   [group_label $name power $group]
        both_pins $label $name $pins $pin $related
        if {$related ni $inputs} {
            error "$label: $related is not an input"
        }
        if {$pin in $inputs && $pin ne $related} {
            error "$label: power under input $pin must be related to $pin"
        }
        set when [group_when $group $inputs $label]
        set key [list $pin $related $when]
        if {$key in $seen} {
            error "$label: group with when \"$when\" given twice"
        }
        lappend seen $key
        set tables {}
        foreach kind $energies {
            if {[dict exists $group $kind]} {
                dict set tables $kind [table [dict get $group $kind] "$label $kind"]
            }
        }
        if {[dict size $tables] == 0} {
            error "$label: no table"
        }
        dict lappend energy $pin [list $related $when $tables]
    }

    # text
    set lines {}
    put 1 "cell ($name) \{"
    put 2 "area : [figure $area];"
    put 2 "cell_leakage_power : [figure [expr {$total / [llength $states]}]];"
    foreach state $states {
        lassign $state when value
        put 2 "leakage_power () \{"
        put 3 "value : [figure $value];"
        if {$when ne ""} {
            put 3 "when : \"$when\";"
        }
        put 2 "\}"
    }
    dict for {pin attributes} $pins {
        put 2 "pin ($pin) \{"
        if {$pin in $outputs} {
            set function [expression [dict get $attributes function] $inputs \
                              "$name output $pin function"]
            put 3 "direction : \"output\";"
            put 3 "function : \"$function\";"
            put 3 "max_capacitance : [figure [lindex $loads end]];"
            foreach group [expr {[dict exists $groups $pin] ? [dict get $groups $pin] : {}}] {
                lassign $group related sense when tables
                put 3 "timing () \{"
                put 4 "related_pin : \"$related\";"
                put 4 "timing_sense : $sense;"
                put 4 "timing_type : combinational;"
                if {$when ne ""} {
                    put 4 "when : \"$when\";"
                }
                dict for {kind values} $tables {
                    put_table 4 $kind $delay_template $slews $loads $values
                }
                put 3 "\}"
            }
        } else {
            put 3 "direction : \"input\";"
            put 3 "max_transition : [figure [lindex $slews end]];"
            foreach key {capacitance rise_capacitance fall_capacitance} {
                set value [number [dict get $attributes $key] "$name pin $pin $key"]
                if {$value < 0} {
                    error "$name pin $pin $key is negative"
                }
                put 3 "$key : [figure $value];"
            }
        }
        foreach group [expr {[dict exists $energy $pin] ? [dict get $energy $pin] : {}}] {
            lassign $group related when tables
            put 3 "internal_power () \{"
            if {$pin in $outputs} {
                put 4 "related_pin : \"$related\";"
            }
            if {$when ne ""} {
                put 4 "when : \"$when\";"
            }
            dict for {kind values} $tables {
                if {$pin in $outputs} {
                    put_table 4 $kind $power_template $slews $loads $values
                    continue
                }
                # The load takes no part in an edge that switches no output, so
                # each row's largest value goes under the one-axis template.
                set column {}
                for {set row 0} {$row < 5} {incr row} {
                    lappend column [tcl::mathfunc::max \
                        {*}[lrange $values [expr {5 * $row}] [expr {5 * $row + 4}]]]
                }
                put_table 4 $kind $passive_template $slews {} $column
            }
            put 3 "\}"
        }
        put 2 "\}"
    }
    put 1 "\}"
    set result $lines
    set lines {}
    return $result
}

# ----------------------------------------------------------------------------
# Reader tokens and syntax
# ----------------------------------------------------------------------------

# comments become blanks so that line numbers hold
proc arithcells::liberty::blank_comments {text path} {
    set result ""
    set start 0
    while {[set open [string first /* $text $start]] >= 0} {
        set close [string first */ $text [expr {$open + 2}]]
        if {$close < 0} {
            set line [expr {[regexp -all \n [string range $text 0 $open]] + 1}]
            error "$path:$line: comment never closed"
        }
        append result [string range $text $start [expr {$open - 1}]]
        append result [regsub -all {[^\n]} [string range $text $open [expr {$close + 1}]] { }]
        set start [expr {$close + 2}]
    }
    append result [string range $text $start end]
    return $result
}

proc arithcells::liberty::tokens {text path} {
    set text [blank_comments $text $path]
    set breaks [lmap pair [regexp -all -indices -inline \n $text] {lindex $pair 0}]
    set line 1
    set next 0
    set previous 0
    set result {}
    # a string may go on to the next line only after a backslash
    set spans [regexp -all -indices -inline {"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+} $text]
    lappend spans [list [string length $text] [string length $text]]
    foreach span $spans {
        lassign $span first last
        set gap [string range $text $previous [expr {$first - 1}]]
        while {$next < [llength $breaks] && [lindex $breaks $next] < $first} {
            incr next
            incr line
        }
        set gap [regsub -all {\\[ \t\r]*\n} $gap { }]
        if {![string is space $gap]} {
            set stray [string index [string trim $gap] 0]
            error "$path:$line: unexpected '$stray'"
        }
        if {$first == [string length $text]} {
            break
        }
        set token [string range $text $first $last]
        switch -glob -- $token {
            \"*     { set kind string }
            {[(){}:;,]} { set kind $token }
            default { set kind word }
        }
        lappend result [list $kind $token $line]
        set previous [expr {$last + 1}]
    }
    return $result
}

proc arithcells::liberty::token {} {
    variable stream
    variable position
    variable source
    if {$position >= [llength $stream]} {
        error "$source: file ends inside a group"
    }
    set token [lindex $stream $position]
    incr position
    return $token
}

proc arithcells::liberty::expect {kind what} {
    variable source
    lassign [token] found text line
    if {$found ne $kind} {
        error "$source:$line: expected $what, found '$text'"
    }
    return $text
}

proc arithcells::liberty::plain {text} {
    if {[string index $text 0] eq "\""} {
        return [string range $text 1 end-1]
    }
    return $text
}

# node: {kind name args value body line}
proc arithcells::liberty::statements {closed} {
    variable stream
    variable position
    variable source
    set nodes {}
    while 1 {
        if {$position >= [llength $stream]} {
            if {$closed} {
                error "$source: file ends inside a group"
            }
            return $nodes
        }
        lassign [lindex $stream $position] kind text line
        if {$kind eq "\}"} {
            if {!$closed} {
                error "$source:$line: unmatched '\}'"
            }
            incr position
            return $nodes
        }
        set name [expect word "a name"]
        lassign [token] kind text line
        switch -- $kind {
            : {
                lassign [token] kind value line
                if {$kind ni {word string}} {
                    error "$source:$line: expected a value for $name, found '$value'"
                }
                expect \; "';' after $name"
                lappend nodes [list attribute $name {} [plain $value] {} $line]
            }
            ( {
                set arguments {}
                lassign [token] kind value line
                while {$kind ne ")"} {
                    if {$kind ni {word string}} {
                        error "$source:$line: expected a value in $name, found '$value'"
                    }
                    lappend arguments [plain $value]
                    lassign [token] kind value line
                    if {$kind eq ","} {
                        lassign [token] kind value line
                    } elseif {$kind ne ")"} {
                        error "$source:$line: expected ',' or ')' in $name, found '$value'"
                    }
                }
                lassign [token] kind value line
                if {$kind eq ";"} {
                    lappend nodes [list complex $name $arguments {} {} $line]
                } elseif {$kind eq "\{"} {
                    set body [statements 1]
                    lappend nodes [list group $name $arguments {} $body $line]
                } else {
                    error "$source:$line: expected ';' or '\{' after $name (...), found '$value'"
                }
            }
            default {
                error "$source:$line: expected ':' or '(' after $name, found '$text'"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Reader meaning
# ----------------------------------------------------------------------------

proc arithcells::liberty::numbers {text line} {
    variable source
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![finite $item]} {
            error "$source:$line: '$item' is not a number"
        }
        lappend result [expr {double($item)}]
    }
    return $result
}

proc arithcells::liberty::attributes {nodes} {
    set result {}
    foreach node $nodes {
        lassign $node kind name arguments value body line
        if {$kind eq "attribute"} {
            dict set result $name $value
        }
    }
    return $result
}

proc arithcells::liberty::read_table {node templates} {
    variable source
    lassign $node kind name arguments value body line
    set template [lindex $arguments 0]
    set axes {}
    if {$template ne "" && $template ne "scalar"} {
        if {![dict exists $templates $template]} {
            error "$source:$line: $name uses unknown template $template"
        }
        set axes [dict get $templates $template]
    }
    set values {}
    set found 0
    foreach item $body {
        lassign $item item_kind item_name item_arguments
        if {$item_kind ne "complex"} continue
        switch -- $item_name {
            index_1 - index_2 {
                dict set axes $item_name [numbers [join $item_arguments ,] [lindex $item end]]
            }
            values {
                set values [numbers [join $item_arguments ,] [lindex $item end]]
                set found 1
            }
        }
    }
    if {!$found} {
        error "$source:$line: $name has no values"
    }
    set rows    [expr {[dict exists $axes index_1] ? [dict get $axes index_1] : {}}]
    set columns [expr {[dict exists $axes index_2] ? [dict get $axes index_2] : {}}]
    set expected [expr {max(1, [llength $rows]) * max(1, [llength $columns])}]
    if {[llength $values] != $expected} {
        error "$source:$line: $name has [llength $values] values, not $expected"
    }
    return [list $rows $columns $values]
}

# simple attributes and tables of one group, with each table's axes
proc arithcells::liberty::read_group {node kinds templates} {
    lassign $node kind name arguments value body line
    set result [attributes $body]
    set grid {}
    foreach item $body {
        if {[lindex $item 0] ne "group" || [lindex $item 1] ni $kinds} continue
        lassign [read_table $item $templates] rows columns values
        dict set result [lindex $item 1] $values
        dict set grid [lindex $item 1] [list $rows $columns]
    }
    dict set result grid $grid
    return $result
}

proc arithcells::liberty::read_tables {path} {
    variable source
    variable stream
    variable position
    variable delays
    variable energies
    set source $path
    if {[catch {
        set fd [open $path]
        set text [read $fd]
        close $fd
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            set message [lindex $code 2]
        }
        error "cannot read $path: [lindex [split $message \n] 0]"
    }
    set stream [tokens $text $path]
    set position 0
    set top [statements 0]
    if {[llength $top] != 1 || [lindex $top 0 0] ne "group" || [lindex $top 0 1] ne "library"} {
        error "$path: not a single library group"
    }

    set templates {}
    set result {}
    foreach node [lindex $top 0 4] {
        lassign $node kind name arguments value body line
        if {$kind ne "group"} continue
        if {$name in {lu_table_template power_lut_template}} {
            set axes {}
            foreach item $body {
                if {[lindex $item 0] eq "complex" && [lindex $item 1] in {index_1 index_2}} {
                    dict set axes [lindex $item 1] \
                        [numbers [join [lindex $item 2] ,] [lindex $item end]]
                }
            }
            dict set templates [lindex $arguments 0] $axes
            continue
        }
        if {$name ne "cell"} continue

        set cell [lindex $arguments 0]
        if {[llength $arguments] != 1} {
            error "$path:$line: cell group needs one name"
        }
        if {[dict exists $result $cell]} {
            error "$path:$line: cell $cell given twice"
        }
        set simple [attributes $body]
        if {![dict exists $simple area] || ![finite [dict get $simple area]]} {
            error "$path:$line: cell $cell has no numeric area"
        }
        set entry [dict create area [expr {double([dict get $simple area])}] \
                       cell_leakage_power {} leakage {} pins {} timing {} power {}]
        if {[dict exists $simple cell_leakage_power]} {
            dict set entry cell_leakage_power [lindex \
                [numbers [dict get $simple cell_leakage_power] $line] 0]
        }
        foreach item $body {
            lassign $item item_kind item_name item_arguments item_value item_body item_line
            if {$item_kind ne "group"} continue
            switch -- $item_name {
                leakage_power {
                    set state [attributes $item_body]
                    if {![dict exists $state value]} {
                        error "$path:$item_line: leakage_power of $cell has no value"
                    }
                    set when [expr {[dict exists $state when] ? [dict get $state when] : ""}]
                    dict lappend entry leakage [dict create when $when \
                        value [lindex [numbers [dict get $state value] $item_line] 0]]
                }
                pin {
                    if {[llength $item_arguments] != 1} {
                        error "$path:$item_line: pin group of $cell needs one name"
                    }
                    set pin [lindex $item_arguments 0]
                    dict set entry pins $pin [attributes $item_body]
                    foreach group $item_body {
                        if {[lindex $group 0] ne "group"} continue
                        set group_line [lindex $group end]
                        switch -- [lindex $group 1] {
                            timing {
                                set timing [read_group $group $delays $templates]
                                if {![dict exists $timing related_pin]} {
                                    error "$path:$group_line: timing of $cell $pin has no related_pin"
                                }
                                dict lappend entry timing [dict create \
                                    pin $pin related [dict get $timing related_pin] \
                                    sense [expr {[dict exists $timing timing_sense] ? [dict get $timing timing_sense] : ""}] \
                                    when [expr {[dict exists $timing when] ? [dict get $timing when] : ""}] \
                                    {*}[dict filter $timing script {key value} {
                                        expr {$key in [concat grid $delays]}
                                    }]]
                            }
                            internal_power {
                                set power [read_group $group $energies $templates]
                                dict lappend entry power [dict create \
                                    pin $pin related [expr {[dict exists $power related_pin] ? [dict get $power related_pin] : $pin}] \
                                    when [expr {[dict exists $power when] ? [dict get $power when] : ""}] \
                                    {*}[dict filter $power script {key value} {
                                        expr {$key in [concat grid $energies]}
                                    }]]
                            }
                        }
                    }
                }
            }
        }
        dict set result $cell $entry
    }
    return $result
}

# ----------------------------------------------------------------------------
# compare.tcl   one bench on a cell and the kit's nearest
# ----------------------------------------------------------------------------

package require Tcl 8.6
package require arithcells
package require arithcells::spice
package require arithcells::wave
package require arithcells::char
package require arithcells::liberty
package provide arithcells::compare 1.0

namespace eval arithcells::compare {
    variable corner  tt
    variable slew    0.0966
    variable load    0.0234

    # window of each edge against char's plan
    variable margin  2.0

    # kit views, under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
    variable kit_lef     lef/sg13g2_stdcell.lef
    variable kit_liberty lib/sg13g2_stdcell_typ_1p20V_25C.lib

    # function table beside every compared netlist
    variable table_name functions.tcl

    variable project {}
    variable registered {}
    variable sizes {}
    variable functions {}
}

# ----------------------------------------------------------------------------
# Kit views
# ----------------------------------------------------------------------------

proc arithcells::compare::kit_path {name} {
    set kit [file dirname [file dirname [arithcells::spice::kit]]]
    return [file join $kit libs.ref sg13g2_stdcell $name]
}

# MACRO sizes of the kit's LEF, um2
proc arithcells::compare::kit_sizes {} {
    variable sizes
    variable kit_lef
    if {[dict size $sizes] > 0} {
        return $sizes
    }
    set text [arithcells::spice::read_file [kit_path $kit_lef]]
    set blocks [split [regsub -all -line {^MACRO\s+} $text \x01] \x01]
    foreach block [lrange $blocks 1 end] {
        set name [lindex [split $block] 0]
        if {[regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $block -> width height]} {
            dict set sizes $name [expr {$width * $height}]
        }
    }
    if {[dict size $sizes] == 0} {
        error "no MACRO SIZE in the kit's LEF"
    }
    return $sizes
}

proc arithcells::compare::is_kit_cell {name} {
    return [dict exists [kit_sizes] $name]
}

# cells of the kit's typical Liberty, read once
proc arithcells::compare::kit_cells {} {
    variable functions
    variable kit_liberty
    if {[dict size $functions] == 0} {
        set functions [arithcells::liberty::read_tables [kit_path $kit_liberty]]
    }
    return $functions
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
#
# A device is what one bench simulates: its name in the cell table, the
# files the deck includes, the subcircuit's ports, its inputs and outputs,
# its area and its transistor count.

proc arithcells::compare::project_cells {} {
    variable project
    if {[llength $project] == 0} {
        set project [arithcells::cells]
    }
    return $project
}

# Adds a kit cell or netlist to the in-memory cell table, so that char's
# logic and measure serve it as they serve a project cell.
proc arithcells::compare::register {name body} {
    variable registered
    if {$name in [project_cells]} {
        error "$name is a project cell"
    }
    if {[dict exists $registered $name]} {
        if {[dict get $registered $name] ne $body} {
            error "$name registered twice with different functions"
        }
        return
    }
    arithcells::add_cell $name $body
    dict set registered $name $body
}

proc arithcells::compare::extracted {name hint} {
    set path [file join [arithcells::root] build extracted $name.spice]
    if {![file readable $path]} {
        error "build/extracted/$name.spice missing ($hint)"
    }
    return $path
}

# Port order of the first .subckt in TEXT, with its name.
proc arithcells::compare::subckt {text source} {
    set joined [regsub -all {\n\+} $text { }]
    if {![regexp -nocase -line {^\s*\.subckt\s+(\S+)\s+(.*)$} $joined -> name ports]} {
        error "$source has no .subckt"
    }
    return [list $name [regexp -all -inline {\S+} $ports]]
}

proc arithcells::compare::project_device {cell} {
    if {$cell ni [project_cells]} {
        error "unknown cell $cell"
    }
    set path [extracted $cell "run make cells"]
    return [dict create name $cell label $cell files [list $path] \
        ports [arithcells::char::ports $cell] \
        inputs [arithcells::cell $cell inputs] \
        outputs [arithcells::cell $cell outputs] \
        area [arithcells::char::area $cell] devices [arithcells::char::devices $cell]]
}

# Pins in the order of the extracted netlist, functions from the kit's Liberty.
proc arithcells::compare::kit_device {cell} {
    if {![is_kit_cell $cell]} {
        error "unknown kit cell $cell"
    }
    set path [extracted $cell "run signoff extract signoff/arithcells.toml $cell"]
    lassign [subckt [arithcells::spice::read_file $path] build/extracted/$cell.spice] name ports
    set library [kit_cells]
    if {![dict exists $library $cell]} {
        error "kit cell $cell is not in the kit's Liberty"
    }
    set pins [dict get $library $cell pins]
    set inputs {}
    set function {}
    foreach port $ports {
        if {$port in {VDD VSS}} continue
        if {![dict exists $pins $port direction]} {
            error "port $port of $cell is not a pin of the kit's Liberty"
        }
        switch -- [dict get $pins $port direction] {
            input  { lappend inputs $port }
            output { dict set function $port [dict get $pins $port function] }
            default { error "pin $port of $cell is neither input nor output" }
        }
    }
    register $cell [dict create about "kit cell" pins $ports inputs $inputs function $function]
    return [dict create name $cell label $cell files [list $path] ports $ports \
        inputs $inputs outputs [dict keys $function] area [dict get [kit_sizes] $cell] \
        devices [arithcells::char::devices $cell]]
}

# A netlist of kit cells; its function comes from functions.tcl in the
# same folder, an entry of the form of cells/cells.tcl named as the subcircuit.
proc arithcells::compare::netlist_device {path} {
    variable table_name
    set shown [display $path]
    if {![file readable $path]} {
        error "$shown missing"
    }
    set text [arithcells::spice::read_file $path]
    lassign [subckt $text $shown] name ports

    # kit instances
    set files {}
    set area 0.0
    set devices 0
    foreach line [split [regsub -all {\n\+} $text { }] \n] {
        if {![regexp -nocase {^\s*x\S*} $line]} continue
        set words [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $line] *=*]
        set part [lindex $words end]
        if {![is_kit_cell $part]} {
            error "$shown: instance [lindex $words 0] is $part, which is not a kit cell"
        }
        set kit [kit_device $part]
        if {[llength $words] - 2 != [llength [dict get $kit ports]]} {
            error "$shown: instance [lindex $words 0] has [expr {[llength $words] - 2}] nets for the [llength [dict get $kit ports]] ports of $part"
        }
        set area [expr {$area + [dict get $kit area]}]
        incr devices [dict get $kit devices]
        lappend files {*}[dict get $kit files]
    }
    set files [lsort -unique $files]
    lappend files [file normalize $path]

    set body [table_entry [file join [file dirname $path] $table_name] $name]
    if {[lsort [dict get $body pins]] ne [lsort $ports]} {
        error "$shown: ports of $name differ from its function table"
    }
    register $name $body
    set outputs [dict keys [dict get $body function]]
    set inputs [dict get $body inputs]
    return [dict create name $name label $name files $files ports $ports \
        inputs $inputs outputs $outputs area $area devices $devices]
}

# one entry of a function table, read in a safe interpreter
proc arithcells::compare::table_entry {path name} {
    set shown [display $path]
    if {![file readable $path]} {
        error "$shown missing, which gives the function of $name"
    }
    set reader [interp create -safe]
    $reader eval {
        set entries {}
        proc cell {name body} {
            global entries
            dict set entries $name $body
        }
    }
    set status [catch {$reader eval [arithcells::spice::read_file $path]} message]
    set entries [$reader eval {set entries}]
    interp delete $reader
    if {$status} {
        error "$shown: [lindex [split $message \n] 0]"
    }
    if {![dict exists $entries $name]} {
        error "$shown has no entry $name"
    }
    return [dict get $entries $name]
}

# path relative to the project root where it lies inside
proc arithcells::compare::display {path} {
    set root [arithcells::root]/
    set full [file normalize $path]
    if {[string first $root $full] == 0} {
        return [string range $full [string length $root] end]
    }
    return $path
}

proc arithcells::compare::is_netlist {name} {
    return [string match *.spice $name]
}

# A netlist path is taken from the working folder, else from the root.
proc arithcells::compare::kit_side {name} {
    if {![is_netlist $name]} {
        return [kit_device $name]
    }
    set path [file normalize $name]
    if {![file exists $path] && [file pathtype $name] eq "relative"} {
        set path [file join [arithcells::root] $name]
    }
    return [netlist_device $path]
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# every input pin with every state of the other inputs
proc arithcells::compare::arcs {device} {
    set inputs [dict get $device inputs]
    set result {}
    foreach pin $inputs {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        foreach state [arithcells::char::vectors $others] {
            lappend result [list $pin $state]
        }
    }
    return $result
}

# Char's plan is made for the project's cells. Kit output stages are up to
# twice as slow, so every window is doubled.
proc arithcells::compare::plan {corner slew load devices} {
    variable margin
    set plan [arithcells::char::plan $corner $slew $load $devices]
    set window [expr {[dict get $plan window] * $margin}]
    dict set plan window $window
    dict set plan t2 [expr {[dict get $plan t1] + $window}]
    dict set plan stop [expr {[dict get $plan t1] + 2 * $window}]
    dict for {key value} $plan {
        dict set plan $key [expr {round($value * 1e6) / 1e6}]
    }
    return $plan
}

# One deck for the whole device: each arc is one transient stepped in by
# alterparam, in which its pin pulses up at t1 and down at t2 while the
# others hold, and each input state one operating point for leakage.
proc arithcells::compare::deck {device corner plan} {
    set vdd [dict get [arithcells::spice::corner $corner] vdd]
    set inputs [dict get $device inputs]
    set lines [list "* compare [dict get $device label] at $corner" [arithcells::spice::header $corner]]
    foreach file [dict get $device files] {
        lappend lines ".include $file"
    }
    lappend lines "xdut [string tolower [join [dict get $device ports]]] [dict get $device name]" \
        "vvdd vdd 0 {vdd}" "vvss vss 0 0"

    set params [list ramp=[dict get $plan ramp]n t1=[dict get $plan t1]n \
                    t2=[dict get $plan t2]n cl=[dict get $plan load]p]
    set probes {}
    foreach pin $inputs {
        set node [string tolower $pin]
        lappend params low_$node=0 high_$node=0
        lappend lines "v$node $node 0 pwl(0 {low_$node} {t1} {low_$node} {t1+ramp} {high_$node} {t2} {high_$node} {t2+ramp} {low_$node})"
        lappend probes v($node)
    }
    foreach output [dict get $device outputs] {
        set node [string tolower $output]
        lappend lines "cl_$node $node 0 {cl}"
        lappend probes v($node)
    }
    lappend probes i(vvdd) {*}[lmap pin $inputs {string cat i(v [string tolower $pin] )}]
    lappend lines ".param [join $params]"

    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    set step [dict get $plan step]
    set number 0
    foreach arc [arcs $device] {
        lassign $arc pin state
        foreach input $inputs {
            set node [string tolower $input]
            if {$input eq $pin} {
                lappend lines "alterparam low_$node=0" "alterparam high_$node=$vdd"
            } else {
                set level [expr {[dict get $state $input] * $vdd}]
                lappend lines "alterparam low_$node=$level" "alterparam high_$node=$level"
            }
        }
        lappend lines reset "tran ${step}n [dict get $plan stop]n 0 ${step}n" \
            "wrdata arc_$number [join $probes]"
        incr number
    }
    foreach vector [arithcells::char::vectors $inputs] {
        dict for {input value} $vector {
            set node [string tolower $input]
            set level [expr {$value * $vdd}]
            lappend lines "alterparam low_$node=$level" "alterparam high_$node=$level"
        }
        lappend lines reset op "let supply = -i(vvdd)" \
            "echo \"leakage [join [dict values $vector] {}] \$&supply\""
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

# Runs the bench on DEVICE in FOLDER. Returns its arcs (delay and slew,
# ns), its edges (energy per switched output, fJ), the mean leakage (pW),
# the area (um2) and the CPU seconds of ngspice.
proc arithcells::compare::bench {device corner slew load folder} {
    set vdd [dict get [arithcells::spice::corner $corner] vdd]
    set plan [plan $corner $slew $load [dict get $device devices]]
    set name [dict get $device name]
    file delete -force $folder
    set run [arithcells::spice::run $folder [deck $device $corner $plan]]

    # supply current of each input state, by bits in input order
    set currents [dict create]
    foreach line [split [dict get $run log] \n] {
        if {[regexp {^leakage ([01]+) (\S+)$} $line -> bits current]} {
            if {![string is double -strict $current]} {
                error "leakage of $name at $corner: '$current' is not a number"
            }
            dict set currents $bits $current
        }
    }
    set states [expr {1 << [llength [dict get $device inputs]]}]
    if {[dict size $currents] != $states} {
        error "leakage of $name at $corner: [dict size $currents] of $states states read"
    }

    set timing {}
    set edges {}
    set number 0
    foreach arc [arcs $device] {
        lassign $arc pin state
        set waves [arithcells::spice::read_waves [file join $folder arc_$number]]
        dict set waves i(vin) [dict get $waves i(v[string tolower $pin])]
        set measured [arithcells::char::measure $corner $name $pin $state $plan $waves]
        set sweep [dict create pin $pin state $state points [dict create 0 $measured]]
        set measured [dict get [arithcells::char::less_leakage $name $vdd $sweep $currents] points 0]
        set when [arithcells::char::condition $state]
        set when [expr {$when eq "" ? "" : " when $when"}]
        foreach direction {rise fall} {
            set edge [dict get $measured $direction]
            set switched [dict get $edge outputs]
            dict for {output values} $switched {
                lappend timing [dict create output $output \
                    delay [dict get $values delay] slew [dict get $values slew] \
                    case "$pin $direction to $output [dict get $values direction]$when"]
            }
            if {[dict size $switched] > 0} {
                lappend edges [dict create \
                    energy [expr {1e3 * [dict get $edge energy] / [dict size $switched]}] \
                    case "$pin $direction to [join [dict keys $switched] { and }]$when"]
            }
        }
        incr number
    }
    if {[llength $timing] == 0} {
        error "$name switched no output"
    }
    set leakage [expr {[tcl::mathop::+ {*}[dict values $currents]] / $states * $vdd * 1e12}]
    return [dict create timing $timing edges $edges leakage $leakage \
        area [dict get $device area] cpu [dict get $run cpu]]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# the entry with the largest KEY, the first of equals
proc arithcells::compare::worst {entries key} {
    if {[llength $entries] == 0} {
        error "no entry to take the worst $key of"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry $key] > [dict get $best $key]} {
            set best $entry
        }
    }
    return $best
}

proc arithcells::compare::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Output pairs, cell output then kit output: by position in each side's
# output order, or from MAP (CELL=KIT,...).
proc arithcells::compare::pairs {cell kit map} {
    set left [dict get $cell outputs]
    set right [dict get $kit outputs]
    if {$map eq ""} {
        if {[llength $left] != [llength $right]} {
            error "[dict get $cell label] has [llength $left] outputs and [dict get $kit label] [llength $right], so give -map"
        }
        return [lmap a $left b $right {list $a $b}]
    }
    set result {}
    foreach item [split $map ,] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([A-Za-z_][A-Za-z0-9_]*)$} [string trim $item] -> a b]} {
            error "-map takes CELL=KIT pairs, not '$item'"
        }
        if {$a ni $left} {
            error "$a is not an output of [dict get $cell label]"
        }
        if {$b ni $right} {
            error "$b is not an output of [dict get $kit label]"
        }
        lappend result [list $a $b]
    }
    return $result
}

# Rows of the comparison: figure, unit, cell value, kit value, cell case,
# kit case. Delay and slew are the worst over arcs to paired outputs, and
# rows for each pair follow when there is more than one.
proc arithcells::compare::rows {cell kit pairs} {
    set rows [list [list area um2 [dict get $cell area] [dict get $kit area] "" ""]]
    set paired(cell) {}
    set paired(kit) {}
    foreach pair $pairs {
        lassign $pair a b
        lappend paired(cell) {*}[to_output [dict get $cell timing] $a]
        lappend paired(kit) {*}[to_output [dict get $kit timing] $b]
    }
    foreach quantity {delay slew} {
        set a [worst $paired(cell) $quantity]
        set b [worst $paired(kit) $quantity]
        lappend rows [list $quantity ns [dict get $a $quantity] [dict get $b $quantity] \
                          [dict get $a case] [dict get $b case]]
    }
    foreach side {cell kit} {
        set energies($side) [lmap edge [dict get [set $side] edges] {dict get $edge energy}]
        if {[llength $energies($side)] == 0} {
            error "[dict get [set $side] label] has no edge that switches an output"
        }
        set top($side) [worst [dict get [set $side] edges] energy]
    }
    lappend rows [list "energy mean" fJ [mean $energies(cell)] [mean $energies(kit)] \
                      "[llength $energies(cell)] edges" "[llength $energies(kit)] edges"]
    lappend rows [list "energy max" fJ [dict get $top(cell) energy] [dict get $top(kit) energy] \
                      [dict get $top(cell) case] [dict get $top(kit) case]]
    lappend rows [list leakage pW [dict get $cell leakage] [dict get $kit leakage] "" ""]
    if {[llength $pairs] > 1} {
        foreach pair $pairs {
            lassign $pair a b
            foreach quantity {delay slew} {
                set x [worst [to_output [dict get $cell timing] $a] $quantity]
                set y [worst [to_output [dict get $kit timing] $b] $quantity]
                lappend rows [list "$quantity $a:$b" ns [dict get $x $quantity] [dict get $y $quantity] \
                                  [dict get $x case] [dict get $y case]]
            }
        }
    }
    return $rows
}

proc arithcells::compare::to_output {timing output} {
    return [lmap entry $timing {
        expr {[dict get $entry output] eq $output ? $entry : [continue]}
    }]
}

proc arithcells::compare::ratio {a b} {
    if {$b == 0} {
        return -
    }
    return [format %.3f [expr {double($a) / $b}]]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

proc arithcells::compare::figure {unit value} {
    switch -- $unit {
        ns      { return [format %.4f $value] }
        um2     { return [format %.2f $value] }
        pW      { return [format %.1f $value] }
        default { return [format %.2f $value] }
    }
}

proc arithcells::compare::table {title labels rows} {
    lassign $labels left right
    set lines [list [list figure unit $left $right ratio "$left case" "$right case"]]
    foreach row $rows {
        lassign $row name unit a b case_a case_b
        lappend lines [list $name $unit [figure $unit $a] [figure $unit $b] [ratio $a $b] $case_a $case_b]
    }
    set widths [lrepeat 7 0]
    foreach line $lines {
        set widths [lmap field $line width $widths {
            expr {max($width, [string length $field])}
        }]
    }
    set text "$title\n\n"
    foreach line $lines {
        set out {}
        set k 0
        foreach field $line width $widths {
            # numbers right, words left
            if {$k in {2 3 4}} {
                lappend out [format %*s $width $field]
            } else {
                lappend out [format %-*s $width $field]
            }
            incr k
        }
        append text [string trimright [join $out "  "]] \n
    }
    return $text
}

proc arithcells::compare::csv_field {text} {
    if {[regexp {[",\n]} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

proc arithcells::compare::csv {labels rows} {
    lassign $labels left right
    set lines [list "figure,unit,$left,$right,ratio,$left case,$right case"]
    foreach row $rows {
        lassign $row name unit a b case_a case_b
        set fields [list $name $unit [format %.6g $a] [format %.6g $b] [ratio $a $b] $case_a $case_b]
        lappend lines [join [lmap field $fields {csv_field $field}] ,]
    }
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc arithcells::compare::usage {} {
    return -code error -errorcode {ARITHCELLS USAGE} "usage"
}

proc arithcells::compare::positive {value what} {
    if {![string is double -strict $value] || !($value > 0) || $value > 1e3} {
        error "$what must be a positive number, not '$value'"
    }
    return $value
}

# compare CELL KIT [-corner C] [-slew NS] [-load PF] [-map CELL=KIT,...]
# Prints the table and writes build/compare/CELL_vs_KIT_CORNER.csv.
proc arithcells::compare::command {arguments} {
    variable corner
    variable slew
    variable load
    if {[llength $arguments] < 2 || [llength $arguments] % 2} {
        usage
    }
    set options [dict create -corner $corner -slew $slew -load $load -map ""]
    set rest [lassign $arguments cell kit]
    foreach {key value} $rest {
        if {![dict exists $options $key]} {
            usage
        }
        dict set options $key $value
    }
    set at [dict get $options -corner]
    if {$at ni [arithcells::spice::corner_names]} {
        error "unknown corner $at"
    }
    set input [positive [dict get $options -slew] "input slew (ns)"]
    set output [positive [dict get $options -load] "load (pF)"]

    # both sides are checked before either runs
    set left [project_device $cell]
    set right [kit_side $kit]
    set pairs [pairs $left $right [dict get $options -map]]

    set stem "${cell}_vs_[dict get $right label]_$at"
    set base [file join [arithcells::root] build compare]
    set folder [file join $base $stem]
    set measured {}
    foreach side {cell kit} device [list $left $right] {
        if {[catch {bench $device $at $input $output [file join $folder $side]} message]} {
            error "[dict get $device label]: [lindex [split $message \n] 0]"
        }
        lappend measured [dict merge $device $message]
    }
    set labels [list $cell [dict get $right label]]
    set rows [rows {*}$measured $pairs]

    set title "$cell against [expr {[is_netlist $kit] ? [display $kit] : $kit}] at $at,\
               input slew $input ns, load $output pF"
    set csv_path [file join $base $stem.csv]
    set temporary $csv_path.[pid].tmp
    arithcells::spice::write_file $temporary [csv $labels $rows]
    file rename -force $temporary $csv_path
    puts -nonewline [table $title $labels $rows]
    puts "\nwrote build/compare/$stem.csv"
}

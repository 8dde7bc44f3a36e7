# ----------------------------------------------------------------------------
# test_liberty.tcl   Liberty writer and reader round trip and failures
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root tcl]
package require arithcells::liberty
source [file join $root tests cases liberty library.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
              arithcells-liberty-[pid]]
file mkdir $work

proc same_numbers {left right} {
    if {[llength $left] != [llength $right]} {
        return 0
    }
    foreach a $left b $right {
        if {$a != $b} {
            return 0
        }
    }
    return 1
}

# ----------------------------------------------------------------------------
# Round trip
# ----------------------------------------------------------------------------

set good [file join $work good.lib]
set status [catch {arithcells::liberty::write $good $library $cells} message]
check {$status == 0} "case library writes ($message)"
set text [read_text $good]
check {[glob -nocomplain -directory $work *.tmp] eq ""} "no temporary file is left"

foreach {pattern label} {
    "*delay_model : table_lookup;*"              "table_lookup delay model"
    "*capacitive_load_unit (1,pf);*"             "load unit"
    "*leakage_power_unit : \"1pW\";*"            "leakage unit"
    "*default_max_transition : 2.5074;*"         "largest slew as default max transition"
    "*slew_lower_threshold_pct_rise : 20;*"      "lower slew threshold"
    "*slew_upper_threshold_pct_fall : 80;*"      "upper slew threshold"
    "*input_threshold_pct_rise : 50;*"           "delay threshold"
    "*operating_conditions (arithcells_typ_1p20V_25C)*" "operating conditions"
    "*nom_voltage : 1.2;*"                       "nominal voltage"
    "*inputs sha256 0123456789abcdef*"           "comment keeps the hash line"
    "*max_capacitance : 0.3;*"                   "last load as max capacitance"
} {
    check {[string match $pattern $text]} "header: $label"
}
check {[regexp -all {lu_table_template} $text] == 1} "one delay template"

set tables [arithcells::liberty::read_tables $good]
check {[dict keys $tables] eq {arc_xor2_1 arc_ha_1}} "both cells read back"
foreach cell $cells {
    set name [dict get $cell name]
    set back [dict get $tables $name]
    check {[dict get $back area] == [dict get $cell area]} "$name area"
    set values [lmap state [dict get $cell leakage] {dict get $state value}]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    check {[dict get $back cell_leakage_power] == [format %.6g $mean]} \
        "$name cell leakage is the mean of its states"
    check {[llength [dict get $back leakage]] == [llength $values]} "$name leakage states"
    dict for {pin attributes} [dict get $cell pins] {
        dict for {key value} $attributes {
            check {[dict get $back pins $pin $key] eq $value
                   || ([string is double $value] && [dict get $back pins $pin $key] == $value)} \
                "$name $pin $key"
        }
    }
    check {[llength [dict get $back timing]] == [llength [dict get $cell timing]]} \
        "$name timing group count"
    foreach group [dict get $cell timing] {
        set when [expr {[dict exists $group when] ? [dict get $group when] : ""}]
        set label "$name [dict get $group pin] from [dict get $group related] [dict get $group sense] \"$when\""
        set found [find_group [dict get $back timing] pin [dict get $group pin] \
                       related [dict get $group related] sense [dict get $group sense] when $when]
        check {$found ne ""} "$label read back"
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            if {[dict exists $group $kind]} {
                check {[dict exists $found $kind]
                       && [same_numbers [dict get $found $kind] [dict get $group $kind]]} \
                    "$label $kind identical"
            } else {
                check {![dict exists $found $kind]} "$label has no $kind"
            }
        }
    }
}

# row-major layout: row 1 is 0.0966 ns, column 1 is 0.0234 pF
set group [find_group [dict get $tables arc_xor2_1 timing] related A sense non_unate]
lassign [dict get $group grid cell_rise] rows columns
check {[lindex $rows 1] == 0.0966 && [lindex $columns 1] == 0.0234} "grid axes read back"
check {[lindex [dict get $group cell_rise] 6] == 0.1903} "entry at slew 1 and load 1"
check {[lindex [dict get $group cell_rise] 4] == 0.1203} "entry at slew 0 and load 4"

# output energy as given, an input's own energy as the largest of each row
set power [find_group [dict get $tables arc_xor2_1 power] pin X related A when B]
check {[same_numbers [dict get $power rise_power] [ramp 0.00664]]} "output energy identical"
set own [find_group [dict get $tables arc_ha_1 power] pin A]
check {[same_numbers [dict get $own rise_power] {0.03973 0.13973 0.23973 0.33973 0.43973}]} \
    "input energy keeps the largest load column"
check {[lindex [dict get $own grid rise_power] 1] eq ""} "input energy has one axis"

# a row whose largest value comes first
set falling [lindex $cells 1]
set rows {}
for {set row 0} {$row < 5} {incr row} {
    lappend rows {*}[lmap column {0 1 2 3 4} {expr {0.5 - 0.01 * $column - 0.1 * $row}}]
}
dict set falling power [list [dict create pin A related A rise_power $rows fall_power $rows]]
arithcells::liberty::write [file join $work falling.lib] $library [list $falling]
set own [find_group [dict get [arithcells::liberty::read_tables [file join $work falling.lib]] \
                         arc_ha_1 power] pin A]
check {[same_numbers [dict get $own rise_power] {0.5 0.4 0.3 0.2 0.1}]} \
    "input energy keeps the largest value in the first column"

# figures past six digits are rounded
set long [lindex $cells 1]
set values [lmap value [ramp 0.0934] {expr {$value + 1.23456789e-7}}]
dict set long timing [list [dict create pin S related A sense non_unate \
    cell_rise $values rise_transition $values]]
dict set long power {}
arithcells::liberty::write [file join $work long.lib] $library [list $long]
set found [lindex [dict get [arithcells::liberty::read_tables [file join $work long.lib]] \
                       arc_ha_1 timing] 0]
check {[same_numbers [dict get $found cell_rise] [lmap value $values {format %.6g $value}]]} \
    "long figures come back with six digits"

# ----------------------------------------------------------------------------
# Bad input fails, names the fault and writes nothing
# ----------------------------------------------------------------------------

set xor [lindex $cells 0]
set first [lindex [dict get $xor timing] 0]

proc with_timing {cell index key value} {
    set groups [dict get $cell timing]
    set group [lindex $groups $index]
    if {$value eq "-"} {
        dict unset group $key
    } else {
        dict set group $key $value
    }
    dict set cell timing [lreplace $groups $index $index $group]
    return $cell
}

proc with_pin {cell pin attributes} {
    return [dict replace $cell pins [dict replace [dict get $cell pins] $pin $attributes]]
}

proc with_power {cell index key value} {
    set groups [dict get $cell power]
    set group [lindex $groups $index]
    dict set group $key $value
    dict set cell power [lreplace $groups $index $index $group]
    return $cell
}

set short     [lrange [dict get $first cell_rise] 0 end-1]
set long_list [concat [dict get $first cell_rise] 0.5]
set word      [lreplace [dict get $first cell_rise] 3 3 fast]
set nan       [lreplace [dict get $first cell_rise] 3 3 NaN]
set infinite  [lreplace [dict get $first cell_rise] 3 3 Inf]
set negative  [lreplace [dict get $first cell_rise] 0 0 -0.001]
set negative_slew [lreplace [dict get $first fall_transition] 24 24 -0.2]

set bad_cells [list \
    "library without slews"       [list [dict remove $library slews] [list $xor]] {*no slews*} \
    "library without name"        [list [dict remove $library name] [list $xor]]  {*no name*} \
    "cell without area"           [list $library [list [dict remove $xor area]]]  {*arc_xor2_1: no area*} \
    "cell without leakage"        [list $library [list [dict remove $xor leakage]]] {*arc_xor2_1: no leakage*} \
    "input without capacitance"   [list $library [list [with_pin $xor A \
        {direction input rise_capacitance 0.003 fall_capacitance 0.003}]]] {*pin A: no capacitance*} \
    "timing without sense"        [list $library [list [with_timing $xor 0 sense -]]] {*no sense*} \
    "table of 24 numbers"         [list $library [list [with_timing $xor 0 cell_rise $short]]] \
        {*cell_rise: not exactly 25 numbers*} \
    "table of 26 numbers"         [list $library [list [with_timing $xor 0 cell_rise $long_list]]] \
        {*cell_rise: not exactly 25 numbers*} \
    "table with a word"           [list $library [list [with_timing $xor 0 cell_rise $word]]] \
        {*cell_rise: 'fast' is not a finite number*} \
    "table with NaN"              [list $library [list [with_timing $xor 0 cell_rise $nan]]] \
        {*cell_rise: 'NaN' is not a finite number*} \
    "table with Inf"              [list $library [list [with_timing $xor 0 cell_rise $infinite]]] \
        {*cell_rise: 'Inf' is not a finite number*} \
    "power table of 24 numbers"   [list $library [list [with_power $xor 0 rise_power $short]]] \
        {*rise_power: not exactly 25 numbers*} \
    "negative delay"              [list $library [list [with_timing $xor 0 cell_rise $negative]]] \
        {*cell_rise: negative value -0.001*} \
    "negative transition"         [list $library [list [with_timing $xor 0 fall_transition $negative_slew]]] \
        {*fall_transition: negative value -0.2*} \
    "unknown sense"               [list $library [list [with_timing $xor 0 sense unate]]] \
        {*unknown sense 'unate'*} \
    "timing on a foreign pin"     [list $library [list [with_timing $xor 0 pin Q]]] \
        {*Q is not a pin of arc_xor2_1*} \
    "timing from a foreign pin"   [list $library [list [with_timing $xor 0 related C]]] \
        {*C is not a pin of arc_xor2_1*} \
    "power on a foreign pin"      [list $library [list [with_power $xor 0 pin Y]]] \
        {*Y is not a pin of arc_xor2_1*} \
    "power from a foreign pin"    [list $library [list [with_power $xor 0 related D]]] \
        {*D is not a pin of arc_xor2_1*} \
    "output without function"     [list $library [list [with_pin $xor X {direction output}]]] \
        {*output X has no function*} \
    "misspelt table"              [list $library [list [with_timing $xor 0 cell_rse [dict get $first cell_rise]]]] \
        {*unknown key cell_rse*} \
    "delay without its slew"      [list $library [list [with_timing $xor 0 rise_transition -]]] \
        {*cell_rise and rise_transition must be given together*} \
    "when on a foreign pin"       [list $library [list [with_timing $xor 0 when "!C"]]] \
        {*uses C, which is not an input*} \
    "cell listed twice"           [list $library [list $xor $xor]] {*arc_xor2_1 listed twice*} \
]

foreach {label arguments pattern} $bad_cells {
    set path [file join $work bad.lib]
    set status [catch {arithcells::liberty::write $path {*}$arguments} message]
    check {$status == 1} "$label fails"
    check {[string match $pattern $message] && [line_count $message] == 1} \
        "$label names the fault in one line ($message)"
    check {![file exists $path] && [glob -nocomplain -directory $work *.tmp] eq ""} \
        "$label leaves no file"
}

# Arguments out of order or of the wrong kind. The run is in the work
# folder, so that a path taken from the wrong argument lands there.
set here [pwd]
cd $work
set before [lsort [glob -nocomplain -tails -directory $work *]]
set path [file join $work bad.lib]
set wrong [list \
    "path and library swapped"         [list $library $path $cells] {path '*' is not a .lib file name} \
    "library and cells swapped"        [list $path $cells $library] {library: no name} \
    "library and one cell swapped"     [list $path [list $xor] $library] {library: not a list of keys and values} \
    "path and cells swapped"           [list $cells $library $path] {path '*' is not a .lib file name} \
    "path without .lib"                [list [file join $work bad.txt] $library $cells] {path '*/bad.txt' is not a .lib file name} \
    "path with a blank"                [list [file join $work "bad one.lib"] $library $cells] {path '*/bad one.lib' is not a .lib file name} \
    "empty path"                       [list "" $library $cells] {path '' is not a .lib file name} \
    "no cells"                         [list $path $library {}] {cells: no cell} \
    "a cell in place of the cell list" [list $path $library $xor] {cell: not a list of keys and values} \
]
foreach {label arguments pattern} $wrong {
    set status [catch {arithcells::liberty::write {*}$arguments} message]
    check {$status == 1 && [string match $pattern $message] && [line_count $message] == 1} \
        "$label fails in one line ($message)"
}
check {[lsort [glob -nocomplain -tails -directory $work *]] eq $before} \
    "wrong arguments leave no file"
cd $here

# a failed write keeps the previous file
set before [read_text $good]
catch {arithcells::liberty::write $good $library [list [with_timing $xor 0 sense unate]]}
check {[read_text $good] eq $before} "failed write over a file leaves it as it was"

# a folder that cannot be made
write_text [file join $work plain] ""
set status [catch {arithcells::liberty::write [file join $work plain x.lib] $library $cells} message]
check {$status == 1 && [string match "cannot write*" $message]} "unwritable path fails"

# ----------------------------------------------------------------------------
# Garbled Liberty fails the reader
# ----------------------------------------------------------------------------

set cut [string first "cell (arc_ha_1)" $text]
set garbles [list \
    "truncated file"        [string range $text 0 [expr {$cut + 200}]]        {*ends inside a group*} \
    "missing semicolon"     [string map {"area : 18.144;" "area : 18.144"} $text] {*expected ';' after area*} \
    "word among values"     [regsub {0\.1903,} $text {0.19x3,}]              {*'0.19x3' is not a number*} \
    "one value missing"     [regsub {"0\.1803, 0\.1903, } $text {"0.1803, }] {*has 24 values, not 25*} \
    "comment never closed"  "$text/* open\n"                                  {*comment never closed*} \
    "stray brace"           "$text\}\n"                                       {*unmatched '\}'*} \
    "stray quote"           [string map {"area : 18.144;" "area : 18.144\";"} $text] {*unexpected '"'*} \
    "no library"            "cell (x) \{\n  area : 1;\n\}\n"                   {*not a single library group*} \
    "cell without area"     [string map {"area : 18.144;" ""} $text]          {*arc_xor2_1 has no numeric area*} \
    "empty file"            ""                                                {*not a single library group*} \
]
foreach {label garbled pattern} $garbles {
    set path [file join $work garbled.lib]
    write_text $path $garbled
    set status [catch {arithcells::liberty::read_tables $path} message]
    check {$status == 1} "$label fails the reader"
    check {[string match $pattern $message] && [line_count $message] == 1} \
        "$label gives one line ($message)"
}
set status [catch {arithcells::liberty::read_tables [file join $work absent.lib]} message]
check {$status == 1 && [string match "cannot read*absent.lib*" $message]} "missing file fails the reader"

file delete -force $work
finish

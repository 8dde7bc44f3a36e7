# ----------------------------------------------------------------------------
# test_mult8.tcl   multiplier generator and exhaustive product check
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
set tclsh     [info nameofexecutable]
set generator [file join $root tcl mult.tcl]
set bench     [file join $root tests cases mult8 mult8_tb.v]
set models    [file join $root views verilog]
set central   {arc_xor2_1 arc_xnx2_1 arc_mx2i_1 arc_cmp42_1}

if {$argc > 1} {
    puts stderr "usage: tclsh tests/test_mult8.tcl \[MODELS\]"
    exit 1
}
if {$argc == 1} {
    set models [file normalize [lindex $argv 0]]
}

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
              arithcells-mult8-[pid]-[clock clicks]]
file mkdir $work

# instance names by cell, from the generated Verilog
proc instances {text} {
    set result {}
    foreach {- cell name} [regexp -all -inline -line {^\s+([A-Za-z]\w*)\s+(\w+)\s+\(\.} $text] {
        dict lappend result $cell $name
    }
    return $result
}

# a check on an input of the simulation
set missing 0
proc present {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        incr ::missing
    }
    uplevel 1 [list check $condition $message]
}

proc count {table cell {pattern *}} {
    if {![dict exists $table $cell]} {
        return 0
    }
    return [llength [lsearch -all -glob [dict get $table $cell] $pattern]]
}

# ----------------------------------------------------------------------------
# Designs and options
# ----------------------------------------------------------------------------

foreach design {t28 kit Hybrid ""} {
    set folder [file join $work refused]
    lassign [run $tclsh $generator -design $design -to $folder] status stdout stderr
    check {$status != 0} "design '$design' is refused"
    check {[line_count $stderr] == 1 && [string match "*unknown design*" $stderr]} \
        "design '$design' gives one line ([string trim $stderr])"
    check {![file exists $folder]} "design '$design' writes nothing"
}

foreach arguments {{-design} {-to} {-speed 2} {hybrid}} {
    lassign [run $tclsh $generator {*}$arguments] status stdout stderr
    check {$status != 0 && [string match "error: usage:*" $stderr]} \
        "options '$arguments' give the usage"
}

# ----------------------------------------------------------------------------
# Generated block
# ----------------------------------------------------------------------------

set block [file join $work block]
lassign [run $tclsh $generator -design hybrid -to $block] status stdout stderr
set netlist [file join $block mult8.v]
check {$status == 0 && [file exists $netlist]} "generator writes mult8.v"
if {![file exists $netlist]} {
    file delete -force $work
    finish
}
set text  [read_text $netlist]
set table [instances $text]

# a second run gives the same text
set again [file join $work again]
run $tclsh $generator -design hybrid -to $again
check {[file exists [file join $again mult8.v]] && [read_text [file join $again mult8.v]] eq $text} \
    "generator output repeats exactly"

# every central cell in use (DR3)
foreach cell $central {
    set used [count $table $cell]
    check {$used > 0} "$cell used, $used instances"
}

set counts {
    sg13g2_and2_1   pp_*     64
    arc_cmp42_1     cmp1_*   12
    arc_cmp42_1     cmp2_*   7
    arc_xor2_1      ha*      12
    sg13g2_and2_1   ha*      12
    arc_xnx2_1      fa_*     9
    arc_xor2_1      fa_*     15
    arc_mx2i_1      fa_*     8
    sg13g2_and2_1   fa_*     6
    arc_xnx2_1      parity_* 15
    sg13g2_dfrbpq_1 *        33
}
foreach {cell pattern expected} $counts {
    set found [count $table $cell $pattern]
    check {$found == $expected} "$expected $cell as $pattern, $found found"
}
set total [tcl::mathop::+ {*}[lmap cell [dict keys $table] {count $table $cell}]]
check {$total == 194} "194 instances with the tree, $total found"

set names [concat {*}[dict values $table]]
check {[llength [lsort -unique $names]] == [llength $names]} "instance names are unique"
check {![regexp {1'b|tiehi|tielo} $text]} "no constant inputs"
check {[regexp -line {^module mult8 \(clk, rst_n, a, b, p, parity\);$} $text]} "mult8 ports"

# ----------------------------------------------------------------------------
# Every product in Icarus
# ----------------------------------------------------------------------------

set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}] \
             ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set kit_models [list [file join $kit sg13g2_stdcell.v] [file join $kit sg13g2_udp.v]]
present {[file isdirectory $models]} "model folder $models exists"
foreach path $kit_models {
    present {[file exists $path]} "kit model $path exists"
}

# project models named by the netlist
set project {}
foreach cell [lsort [dict keys $table]] {
    if {![string match arc_* $cell]} continue
    lappend project [file join $models $cell.v]
}
if {[file isdirectory $models]} {
    foreach path $project {
        if {![file exists $path] && $models eq [file join $root views verilog]
                && [file tail $path] eq "arc_cmp42_1.v"} {
            present 0 "views/verilog/arc_cmp42_1.v missing, the compressor has no committed model yet"
        } else {
            present {[file exists $path]} "model $path exists"
        }
    }
}

# Icarus without -gspecify ignores the specify blocks, so every cell is
# zero delay. Returns the status and the output.
proc simulate {name project} {
    global work bench netlist kit_models
    set binary [file join $work $name.vvp]
    lassign [run iverilog -o $binary $bench $netlist {*}$project {*}$kit_models] \
        status stdout stderr
    # one warning for each conditional edge path of the kit
    set messages [lsearch -all -inline -not [split [string trim $stderr] \n] "*sorry: ifnone*"]
    if {$status} {
        return [list compile [join [lrange $messages 0 4] \n]]
    }
    lassign [run vvp -n $binary] status stdout stderr
    return [list $status "$stdout$stderr"]
}

if {$missing == 0} {
    lassign [simulate bench $project] status output
    puts [string trim $output]
    check {$status == 0} "bench passes"
    check {[regexp -line {^mult8_hybrid: 65536 products checked, 0 wrong$} $output]} \
        "tree: 65536 products checked, 0 wrong"
    check {[regexp -line {^mult8: 65536 products checked, 0 wrong$} $output]} \
        "registered block: 65536 products checked, 0 wrong"

    # a multiplexer with its data inputs swapped must be caught
    set broken [file join $work broken]
    file mkdir $broken
    set copies {}
    foreach path $project {
        set copy [file join $broken [file tail $path]]
        set model [read_text $path]
        if {[file tail $path] eq "arc_mx2i_1.v"} {
            set swapped [string map [list "(~S & A0) | (S & A1)" "(~S & A1) | (S & A0)"] $model]
            check {$swapped ne $model} "arc_mx2i_1 model has its inputs swapped"
            set model $swapped
        }
        set fd [open $copy w]
        puts -nonewline $fd $model
        close $fd
        lappend copies $copy
    }
    lassign [simulate broken $copies] status output
    check {$status != 0} "bench fails with a broken arc_mx2i_1"
    check {[regexp -line {^mult8_hybrid: 65536 products checked, ([1-9]\d*) wrong$} $output]} \
        "broken arc_mx2i_1 gives wrong products"
} else {
    puts "skip    Icarus run, inputs missing"
}

file delete -force $work
finish

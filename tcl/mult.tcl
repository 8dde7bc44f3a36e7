# ----------------------------------------------------------------------------
# mult.tcl   structural Verilog of the mult8 multiplier block
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require arithcells

set usage   "usage: tclsh tcl/mult.tcl \[-design NAME\] \[-to DIR\]"
set designs {hybrid}
set design  hybrid
set target  [file join [arithcells::root] build mult8]

while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -- $word {
        -design {
            if {[llength $argv] == 0} {
                arithcells::fail $usage
            }
            set argv [lassign $argv design]
        }
        -to {
            if {[llength $argv] == 0} {
                arithcells::fail $usage
            }
            set argv [lassign $argv target]
        }
        default { arithcells::fail $usage }
    }
}
if {$design ni $designs} {
    arithcells::fail "unknown design '$design' (known: [join $designs {, }])"
}

set width  8
set result [expr {2 * $width}]

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# instances of the module being built: {cell name {pin net ...}}
set instances {}
set wires     {}
set renamed   {}
set numbers   [dict create]
set counts    [dict create]

proc place {cell name connections} {
    lappend ::instances [list $cell $name $connections]
    dict incr ::counts $cell
}

# comment line ahead of the next instances
proc label {text} {
    lappend ::instances [list "" $text {}]
}

# next free index of a name stem, from 0
proc number {stem} {
    dict incr ::numbers $stem
    return [expr {[dict get $::numbers $stem] - 1}]
}

proc wire {name} {
    lappend ::wires $name
    return $name
}

# ----------------------------------------------------------------------------
# Tree cells
# ----------------------------------------------------------------------------

proc compressor {name inputs} {
    lassign $inputs x1 x2 x3 x4 ci
    set sum   [wire ${name}_s]
    set carry [wire ${name}_c]
    set out   [wire ${name}_co]
    place arc_cmp42_1 $name [list X1 $x1 X2 $x2 X3 $x3 X4 $x4 CI $ci \
                                 S $sum C $carry CO $out]
    return [list $sum $carry $out]
}

proc half_adder {name a b} {
    set sum   [wire ${name}_s]
    set carry [wire ${name}_co]
    place arc_xor2_1    ${name}_xor [list A $a B $b X $sum]
    place sg13g2_and2_1 ${name}_and [list A $a B $b X $carry]
    return [list $sum $carry]
}

# ----------------------------------------------------------------------------
# Tree
# ----------------------------------------------------------------------------

# One chain of compressors across the columns of one level. The chain
# starts in the first column with five bits and ends in the first column
# with fewer than four besides its CO. Other columns with three or four
# bits get half adders. Bits are taken in order, so the compressor gets
# the partial products and sums of the level below, and the late C of the
# column below passes to the next level.
proc reduce {level chain columns} {
    set out      {}
    set incoming {}
    set link     ""
    for {set column 0} {$column < [llength $columns] || [llength $incoming] > 0 || $link ne ""} \
            {incr column} {
        set bits [concat [lindex $columns $column] $incoming]
        set incoming {}
        if {$link ne "" && [llength $bits] < 4} {
            # chain ends, its CO is an ordinary bit of the column
            lappend bits $link
            set link ""
        }
        if {$link ne "" || [llength $bits] >= 5} {
            if {$link eq ""} {
                set link [lindex $bits 4]
                set bits [lreplace $bits 4 4]
            }
            set name cmp${level}_c${column}_$chain
            lassign [compressor $name [concat [lrange $bits 0 3] [list $link]]] sum carry link
            set kept [concat [list $sum] [lrange $bits 4 end]]
            lappend incoming $carry
        } else {
            while {[llength $bits] > 2} {
                set name ha${level}_c${column}_[number ha${level}_c$column]
                lassign [half_adder $name [lindex $bits 0] [lindex $bits 1]] sum carry
                set bits [concat [lrange $bits 2 end] [list $sum]]
                lappend incoming $carry
            }
            set kept $bits
        }
        lappend out $kept
    }
    return $out
}

proc merge {args} {
    set length [tcl::mathfunc::max {*}[lmap rows $args {llength $rows}]]
    set merged {}
    for {set column 0} {$column < $length} {incr column} {
        lappend merged [concat {*}[lmap rows $args {lindex $rows $column}]]
    }
    return $merged
}

# ----------------------------------------------------------------------------
# Final adder
# ----------------------------------------------------------------------------

# Ripple carry. The carry out of the top column is always 0 and is not built.
proc final_adder {rows top} {
    set carry ""
    for {set column 0} {$column <= $top} {incr column} {
        set bits [lindex $rows $column]
        if {$carry ne ""} {
            lappend bits $carry
        }
        set sum   "p\[$column\]"
        set last  [expr {$column == $top}]
        set name  fa_$column
        set carry ""
        switch -- [llength $bits] {
            1 {
                dict set ::renamed [lindex $bits 0] $sum
            }
            2 {
                lassign $bits a b
                place arc_xor2_1 ${name}_xor [list A $a B $b X $sum]
                if {!$last} {
                    set carry [wire ${name}_co]
                    place sg13g2_and2_1 ${name}_and [list A $a B $b X $carry]
                }
            }
            3 {
                lassign $bits a b in
                set propagate [wire ${name}_p]
                place arc_xnx2_1 ${name}_xnx [list A $a B $b X $propagate XN ""]
                place arc_xor2_1 ${name}_xor [list A $propagate B $in X $sum]
                if {!$last} {
                    set carry [wire ${name}_co]
                    place arc_mx2i_1 ${name}_mux [list A0 $a A1 $in S $propagate X $carry]
                }
            }
            default {
                arithcells::fail "column $column reaches the final adder with [llength $bits] bits"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Verilog text
# ----------------------------------------------------------------------------

proc instance_lines {} {
    set placed [lsearch -all -inline -not -index 0 $::instances ""]
    set cells [tcl::mathfunc::max {*}[lmap item $placed {string length [lindex $item 0]}]]
    set names [tcl::mathfunc::max {*}[lmap item $placed {string length [lindex $item 1]}]]
    set lines {}
    foreach item $::instances {
        lassign $item cell name connections
        if {$cell eq ""} {
            lappend lines "" "    // $name"
            continue
        }
        set pins {}
        foreach {pin net} $connections {
            if {[dict exists $::renamed $net]} {
                set net [dict get $::renamed $net]
            }
            lappend pins ".$pin\($net\)"
        }
        lappend lines [format "    %-*s %-*s (%s);" $cells $cell $names $name [join $pins {, }]]
    }
    return $lines
}

proc wire_lines {} {
    set lines {}
    foreach name $::wires {
        if {![dict exists $::renamed $name]} {
            lappend lines "    wire $name;"
        }
    }
    return $lines
}

proc banner {text} {
    set rule "// [string repeat - 76]"
    return [list "" $rule "// $text" $rule ""]
}

proc reset_module {} {
    set ::instances {}
    set ::wires     {}
    set ::renamed   {}
    set ::numbers   [dict create]
}

# ----------------------------------------------------------------------------
# Tree module
# ----------------------------------------------------------------------------

set tree mult8_$design
set text {}
lappend text "// generated by tclsh tcl/mult.tcl -design $design; do not edit"
lappend text "// [string repeat - 76]"
lappend text "// mult8.v   registered 8x8 multiplier, $design tree"
lappend text "// [string repeat - 76]"
lappend text "" "`timescale 1ns/1ps"
lappend text {*}[banner "$tree   unsigned product of a and b"]
lappend text "module $tree (a, b, p);"
lappend text "    input  \[[expr {$width - 1}]:0\]  a;"
lappend text "    input  \[[expr {$width - 1}]:0\]  b;"
lappend text "    output \[[expr {$result - 1}]:0\] p;"
lappend text ""

# partial products, row j is b[j]
reset_module
label "partial products"
set rows {}
for {set row 0} {$row < $width} {incr row} {
    set columns [lrepeat [expr {$row + $width}] {}]
    for {set bit 0} {$bit < $width} {incr bit} {
        set net [wire pp_${bit}_${row}_x]
        place sg13g2_and2_1 pp_${bit}_${row} [list A "a\[$bit\]" B "b\[$row\]" X $net]
        lset columns [expr {$bit + $row}] [list $net]
    }
    lappend rows $columns
}

# level 1 takes rows 0 to 3 and 4 to 7, level 2 the four rows left
label "level 1, rows 0 to 3"
set low   [reduce 1 0 [merge {*}[lrange $rows 0 3]]]
label "level 1, rows 4 to 7"
set high  [reduce 1 1 [merge {*}[lrange $rows 4 7]]]
label "level 2"
set final [reduce 2 0 [merge $low $high]]
for {set column 0} {$column < [llength $final]} {incr column} {
    set height [llength [lindex $final $column]]
    if {$height > 2 || ($height > 0 && $column >= $result)} {
        arithcells::fail "tree leaves $height bits in column $column"
    }
}
label "final adder"
final_adder $final [expr {$result - 1}]

lappend text {*}[wire_lines]
lappend text {*}[instance_lines]
lappend text "endmodule"

# ----------------------------------------------------------------------------
# Registered shell
# ----------------------------------------------------------------------------

reset_module
lappend text {*}[banner "mult8   operands, product and parity in registers"]
lappend text "module mult8 (clk, rst_n, a, b, p, parity);"
lappend text "    input         clk;"
lappend text "    input         rst_n;"
lappend text "    input  \[[expr {$width - 1}]:0\]  a;"
lappend text "    input  \[[expr {$width - 1}]:0\]  b;"
lappend text "    output \[[expr {$result - 1}]:0\] p;"
lappend text "    output        parity;"
lappend text ""
lappend text "    wire \[[expr {$width - 1}]:0\]  a_q;"
lappend text "    wire \[[expr {$width - 1}]:0\]  b_q;"
lappend text "    wire \[[expr {$result - 1}]:0\] product;"

proc register {name d q} {
    place sg13g2_dfrbpq_1 $name [list D $d CLK clk RESET_B rst_n Q $q]
}

label "operand registers"
for {set bit 0} {$bit < $width} {incr bit} {
    register a_reg_$bit "a\[$bit\]" "a_q\[$bit\]"
}
for {set bit 0} {$bit < $width} {incr bit} {
    register b_reg_$bit "b\[$bit\]" "b_q\[$bit\]"
}
label "tree"
place $tree tree {a a_q b b_q p product}

label "product registers"
for {set bit 0} {$bit < $result} {incr bit} {
    register p_reg_$bit "product\[$bit\]" "p\[$bit\]"
}

# Parity as a balanced tree of exclusive ORs of the registered product. It is
# registered one edge after p, because the tree behind the adder's last
# carry does not fit the period at the slow corner.
label "parity"
set inputs {}
for {set bit 0} {$bit < $result} {incr bit} {
    lappend inputs "p\[$bit\]"
}
set stage 0
while {[llength $inputs] > 1} {
    incr stage
    set outputs {}
    set index 0
    foreach {left right} $inputs {
        if {$right eq ""} {
            lappend outputs $left
            continue
        }
        set net [wire parity_${stage}_${index}_x]
        place arc_xnx2_1 parity_${stage}_$index [list A $left B $right X $net XN ""]
        lappend outputs $net
        incr index
    }
    set inputs $outputs
}
register parity_reg [lindex $inputs 0] parity

lappend text {*}[wire_lines]
lappend text {*}[instance_lines]
lappend text "endmodule"

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

if {[catch {file mkdir $target} message]} {
    arithcells::fail "cannot create $target: $message"
}
set path [file join $target mult8.v]
set fd [open $path w]
fconfigure $fd -translation lf
puts $fd [join $text \n]
close $fd

puts "[file normalize $path]"
dict unset counts $tree
foreach cell [lsort [dict keys $counts]] {
    puts [format "    %-16s %4d" $cell [dict get $counts $cell]]
}
puts [format "    %-16s %4d" total [tcl::mathop::+ 0 {*}[dict values $counts]]]

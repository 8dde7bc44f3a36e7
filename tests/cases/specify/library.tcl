# ----------------------------------------------------------------------------
# library.tcl   path delay cases for the Verilog specify blocks
# ----------------------------------------------------------------------------
#
# Sets library and cells in the caller's scope. The entry at 0.0966 ns
# and 0.0234 pF of each table is its first value plus 0.11.

source [file join [file dirname [file normalize [info script]]] .. liberty library.tcl]

proc arc {output input sense when args} {
    set group [dict create pin $output related $input sense $sense when $when]
    foreach {kind first} $args {
        set slew [dict get {cell_rise rise_transition cell_fall fall_transition} $kind]
        dict set group $kind [ramp $first]
        dict set group $slew [ramp [expr {$first / 2}]]
    }
    return $group
}

set common {
    leakage {{when "" value 90.0}}
    power   {}
}

# non_unate is taken for A even where a unate group is slower, and for B
# only its rise, because it has no fall table
set xor [dict merge $common [dict create \
    name arc_xor2_1 \
    area 18.144 \
    pins {
        A {direction input capacitance 0.003 rise_capacitance 0.003 fall_capacitance 0.003}
        B {direction input capacitance 0.003 rise_capacitance 0.003 fall_capacitance 0.003}
        X {direction output function "(A^B)"}
    } \
    timing [list \
        [arc X A positive_unate "!B" cell_rise 0.0712 cell_fall 0.0876] \
        [arc X A non_unate      ""   cell_rise 0.0603 cell_fall 0.0611] \
        [arc X A negative_unate "B"  cell_rise 0.0887 cell_fall 0.0443] \
        [arc X B positive_unate "!A" cell_rise 0.0748 cell_fall 0.0902] \
        [arc X B non_unate      ""   cell_rise 0.0833] \
        [arc X B negative_unate "A"  cell_rise 0.0611 cell_fall 0.0971] \
    ]]]

# no non_unate groups; the slower group swaps between the edges and pins
set both [dict merge $common [dict create \
    name arc_xnx2_1 \
    area 27.216 \
    pins {
        A  {direction input capacitance 0.003 rise_capacitance 0.003 fall_capacitance 0.003}
        B  {direction input capacitance 0.003 rise_capacitance 0.003 fall_capacitance 0.003}
        X  {direction output function "(A^B)"}
        XN {direction output function "!(A^B)"}
    } \
    timing [list \
        [arc X  A positive_unate "!B" cell_rise 0.0920 cell_fall 0.0700] \
        [arc X  A negative_unate "B"  cell_rise 0.0810 cell_fall 0.0850] \
        [arc X  B positive_unate "!A" cell_rise 0.0810 cell_fall 0.0850] \
        [arc X  B negative_unate "A"  cell_rise 0.0920 cell_fall 0.0700] \
        [arc XN A positive_unate "B"  cell_rise 0.1010 cell_fall 0.0990] \
        [arc XN A negative_unate "!B" cell_rise 0.1000 cell_fall 0.1040] \
        [arc XN B positive_unate "A"  cell_fall 0.1100] \
        [arc XN B negative_unate "!A" cell_rise 0.1200] \
    ]]]

set cells [list $xor $both]

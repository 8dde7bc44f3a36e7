# ----------------------------------------------------------------------------
# library.tcl   small two-cell library for the Liberty writer tests
# ----------------------------------------------------------------------------
#
# Sets library and cells in the caller's scope. Tables rise by 0.1 a row
# and 0.01 a column from their first value, so each entry is known.

proc ramp {first} {
    set values {}
    for {set row 0} {$row < 5} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            lappend values [format %.6g [expr {$first + 0.1 * $row + 0.01 * $column}]]
        }
    }
    return $values
}

set library {
    name    arithcells_typ_1p20V_25C
    process tt
    vdd     1.20
    temp    25
    slews   {0.0186 0.0966 0.3294 1.263 2.5074}
    loads   {0.001 0.0234 0.0648 0.18 0.3}
    comment "written by tests/test_liberty.tcl\ninputs sha256 0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef"
}

# ----------------------------------------------------------------------------
# Exclusive OR, groups as in the kit
# ----------------------------------------------------------------------------

set xor [dict create \
    name    arc_xor2_1 \
    area    18.1440 \
    leakage {
        {when "!A&!B" value 101.5}
        {when "A&!B"  value 98.25}
        {when "!A&B"  value 97.125}
        {when "A&B"   value 103.0}
    } \
    pins {
        A {direction input capacitance 0.00312 rise_capacitance 0.00318 fall_capacitance 0.00306}
        B {direction input capacitance 0.00287 rise_capacitance 0.00291 fall_capacitance 0.00283}
        X {direction output function "(A^B)"}
    } \
    timing [list \
        [dict create pin X related A sense positive_unate when "!B" \
             cell_rise [ramp 0.0712] rise_transition [ramp 0.0301] \
             cell_fall [ramp 0.0876] fall_transition [ramp 0.0219]] \
        [dict create pin X related A sense non_unate when "" \
             cell_rise [ramp 0.0803] rise_transition [ramp 0.0368] \
             cell_fall [ramp 0.0911] fall_transition [ramp 0.0278]] \
        [dict create pin X related A sense negative_unate when "B" \
             cell_rise [ramp 0.0587] rise_transition [ramp 0.0342] \
             cell_fall [ramp 0.0443] fall_transition [ramp 0.0265]] \
        [dict create pin X related B sense positive_unate when "!A" \
             cell_rise [ramp 0.0748] rise_transition [ramp 0.0313] \
             cell_fall [ramp 0.0902] fall_transition [ramp 0.0231]] \
        [dict create pin X related B sense non_unate \
             cell_rise [ramp 0.0833] rise_transition [ramp 0.0391] \
             cell_fall [ramp 0.0957] fall_transition [ramp 0.0297]] \
        [dict create pin X related B sense negative_unate when "A" \
             cell_rise [ramp 0.0611] rise_transition [ramp 0.0355] \
             cell_fall [ramp 0.0471] fall_transition [ramp 0.0286]] \
    ] \
    power [list \
        [dict create pin X related A when "!B" \
             rise_power [ramp 0.00692] fall_power [ramp 0.00845]] \
        [dict create pin X related A when "B" \
             rise_power [ramp 0.00664] fall_power [ramp 0.00823]] \
        [dict create pin X related B \
             rise_power [ramp 0.00701] fall_power [ramp 0.00866]] \
    ]]

# ----------------------------------------------------------------------------
# Half adder, one group per arc and an input's own energy
# ----------------------------------------------------------------------------

# CO never falls while A rises with B low, so that group has rise tables only
set half [dict create \
    name    arc_ha_1 \
    area    21.7728 \
    leakage {{when "" value 88.5}} \
    pins {
        A  {direction input capacitance 0.0041 rise_capacitance 0.0042 fall_capacitance 0.004}
        B  {direction input capacitance 0.0039 rise_capacitance 0.0039 fall_capacitance 0.0039}
        S  {direction output function "(A^B)"}
        CO {direction output function "(A&B)"}
    } \
    timing [list \
        [dict create pin S related A sense non_unate \
             cell_rise [ramp 0.121] rise_transition [ramp 0.051] \
             cell_fall [ramp 0.117] fall_transition [ramp 0.043]] \
        [dict create pin S related B sense non_unate \
             cell_rise [ramp 0.125] rise_transition [ramp 0.052] \
             cell_fall [ramp 0.119] fall_transition [ramp 0.044]] \
        [dict create pin CO related A sense positive_unate when "B" \
             cell_rise [ramp 0.0934] rise_transition [ramp 0.0412]] \
        [dict create pin CO related B sense positive_unate \
             cell_rise [ramp 0.0951] rise_transition [ramp 0.0418] \
             cell_fall [ramp 0.0822] fall_transition [ramp 0.0337]] \
    ] \
    power [list \
        [dict create pin S related A rise_power [ramp 0.0051] fall_power [ramp 0.0062]] \
        [dict create pin A related A when "!B" \
             rise_power [ramp -0.00027] fall_power [ramp 0.00027]] \
    ]]

set cells [list $xor $half]

# ----------------------------------------------------------------------------
# passpair.tcl   transmission-gate pair cells on Metal1 (Magic)
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Output and select inverters, the pass pair, the two data inverters
# ----------------------------------------------------------------------------
#
# The inner node NODE takes HIGH when SELECT is high and LOW when it is
# low, and the output inverter drives X from it. LOW comes from an inverter
# whose gate is FIRST, HIGH from one whose gate is SECOND. With BUFFERED
# set, SECOND is LOW itself (a buffer). arc_xor2_1 and arc_mx2i_1 are this
# cell with other nets.
#
# The pass pair's rows are crossed: its left column carries LOW in the
# nMOS row and HIGH in the pMOS row, its right column the other way round,
# so both of its gates are whole poly lines. LOW runs to the right under
# the nMOS row and HIGH over the pMOS row, on one-cut contacts that leave
# those tracks free. The select complement's gate is split round the
# select's poly, which crosses the node's strap to the select inverter.

proc pass_pair_cell {name node select low high first second buffered} {
    global rule
    set selectn [string tolower $select]n
    set columns [list \
        {c X X} \
        [list g $node $node 0.74 1.12] \
        {c VSS VDD} \
        [list g $select $select 0.42 0.64] \
        [list c $selectn $selectn] \
        {b} \
        {s 0.20} \
        {c ~ ~} \
        [list g $selectn $selectn.p 0.50 0.70] \
        {c ~ ~} \
        [list g $select $select 0.50 0.70] \
        {c ~ ~} \
        {b n} \
        [list c $high $high]]
    lappend columns \
        [list g $second $second 0.42 0.64] \
        {c VSS VDD} \
        [list g $first $first 0.42 0.64] \
        [list c $low $low]
    set sites [begin_cell $name $columns]

    # column indices
    set out     0
    set gout    1
    set gsel    3
    set seln    4
    set left    7
    set gseln   8
    set mid     9
    set gpass   10
    set right   11
    set hstrap  13
    set gsecond 14
    set gfirst  [expr {$gsecond + 2}]
    set lstrap  [expr {$gsecond + 3}]

    # levels in the gap
    set y_low  1.20
    set y_sel  1.595
    set y_mid  1.99
    set y_node 2.38
    set y_jump 1.70

    # ------------------------------------------------------------------------
    # Pass pair contacts and the tracks over the rows
    # ------------------------------------------------------------------------

    # low: left nMOS contact, under the nMOS row, up beside the right
    # column. The track sits 0.18 um over the rail, so its run is held
    # under the 1 um past which M1.e asks for 0.22.
    set x_rise [expr {[cx $right] - 0.12}]
    one_cut $left n 0.75
    one_cut $right p 2.67
    m1 [cx $left] 0.40 [expr {[cx $left] + 0.16}] 0.91
    m1 [cx $left] 0.40 [expr {$x_rise + 0.08}] 0.56
    m1v $x_rise 0.40 2.83

    # high: left pMOS contact, over the pMOS row to its strap
    one_cut $left p 3.07
    m1h 3.26 [cx $left] [cx $hstrap]

    # node strap on one cut a row
    one_cut $mid n 0.75
    one_cut $mid p 2.67
    m1v [cx $mid] 0.75 2.83

    # ------------------------------------------------------------------------
    # Select complement: split gate joined in Metal1, fed at its foot
    # ------------------------------------------------------------------------

    set x_lowpad [expr {[cx $gseln] - 0.14}]
    set x_midpad [expr {[cx $gseln] - 0.085}]
    gate_to $gseln n $y_low
    gate_to $gseln p $y_mid
    poly_contact $x_lowpad $y_low h
    poly_contact $x_midpad $y_mid v
    m1v [expr {[cx $gseln] - 0.12}] [expr {$y_low - 0.08}] [expr {$y_mid + 0.13}]

    # The select inverter's output joins its two contacts through a poly
    # section, which the node's Metal1 crosses, and a Metal1 section,
    # which the select's poly crosses.
    set x_snpad [poly_strap $seln 0.14 $y_low 1.88]
    m1h $y_low $x_snpad $x_lowpad

    # ------------------------------------------------------------------------
    # Select: poly from the pass gate under the node strap, between the
    # split gate's pads, up past the select complement's pads and over its
    # Metal1 to the select inverter
    # ------------------------------------------------------------------------

    set y_selhigh 2.275
    set x_seljog [expr {[cx $seln] + 0.545}]
    polyh $y_sel $x_seljog [cx $gpass]
    polyv $x_seljog $y_sel $y_selhigh
    polyh $y_selhigh [cx $gsel] $x_seljog

    # ------------------------------------------------------------------------
    # Node: Metal1 over the split gate, down beside the select
    # complement's pads, across its poly section to the output inverter
    # ------------------------------------------------------------------------

    set y_nodelow 1.54
    set x_nodejog [expr {[cx $seln] + 0.55}]
    set x_outpad  [expr {[cx $gout] + 0.115}]
    set y_outpad  1.44
    m1h $y_node [cx $mid] $x_nodejog
    m1v $x_nodejog $y_nodelow $y_node
    m1h $y_nodelow $x_outpad $x_nodejog
    poly_contact $x_outpad $y_outpad v

    # ------------------------------------------------------------------------
    # Output inverter and data inverters
    # ------------------------------------------------------------------------

    foreach index [list $out $lstrap] {
        strap $index
    }

    if {$buffered} {
        # low from the right column by a poly hop under the high strap to
        # the buffer's gate, which meets the low strap
        strap $hstrap
        set x_jump [expr {[cx $right] + 0.14}]
        poly_contact $x_jump $y_jump v
        m1 $x_rise [expr {$y_jump - 0.13}] $x_jump [expr {$y_jump + 0.13}]
        polyh $y_jump $x_jump [cx $gsecond]
        set x_buffer [expr {[cx $gsecond] + 0.085}]
        poly_contact $x_buffer $y_low v
        m1h $y_low $x_buffer [cx $lstrap]
    } else {
        # the high strap's two contacts meet through a poly section, which
        # low crosses in Metal1 on its way to the low strap
        poly_strap $hstrap -0.14 1.12 1.94
        m1h 1.60 $x_rise [cx $lstrap]
    }

    # gate contacts of the data inverters and the output inverter's strap
    set ::pins [dict create]
    dict set ::pins X [list [expr {[cx $out] - 0.105}] 0.60 [expr {[cx $out] + 0.105}] 3.20]
    m1 {*}[dict get $::pins X]

    # select pin over its own gate contact, above the node wire
    poly_contact [expr {[cx $gsel] - 0.085}] 1.93 v
    dict set ::pins $select [list [expr {[cx $gsel] - 0.48}] 1.80 [expr {[cx $gsel] - 0.005}] 2.12]

    if {$buffered} {
        set x_first [expr {[cx $gfirst] - 0.085}]
        poly_contact $x_first 1.96 v
        dict set ::pins $first [list [expr {[cx $gfirst] - 0.505}] 1.51 [expr {[cx $gfirst] - 0.005}] 2.30]
    } else {
        # the second input under low, the first over it
        set x_second [expr {[cx $gsecond] + 0.085}]
        poly_contact $x_second 1.21 v
        dict set ::pins $second [list [expr {[cx $gsecond] + 0.005}] 1.00 [expr {[cx $gfirst] - 0.005}] 1.34]
        set x_first [expr {[cx $gfirst] - 0.085}]
        poly_contact $x_first 2.35 v
        dict set ::pins $first [list [expr {[cx $gsecond] + 0.005}] 2.19 [expr {[cx $gfirst] - 0.005}] 2.48]
    }
    return $sites
}

# Metal1 pins of the cell, as pass_pair_cell left them in ::pins
proc pass_pair_pins {} {
    dict for {name box} $::pins {
        set class [expr {$name eq "X" ? "output" : "input"}]
        pin $name {*}$box $class
    }
}

# ----------------------------------------------------------------------------
# passpair.tcl   transmission-gate pair cells of ten sites (Magic)
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Output and select inverters, the pass pair, the two data inverters
# ----------------------------------------------------------------------------
#
# The inner node NODE takes HIGH when SELECT is high and LOW when it is
# low, and the output inverter drives X from it. LOW comes from an inverter
# whose gate is FIRST; HIGH from one whose gate is SECOND. With BUFFERED
# set, SECOND is LOW itself (a buffer), and its gate is wired to LOW here.
# arc_xor2_1 and arc_mx2i_1 are this cell with other nets.

proc pass_pair_cell {name node select low high first second buffered} {
    global low_track high_track
    set selectn [string tolower $select]n
    begin_cell $name [list \
        {c X X} \
        [list g $node $node 0.74 1.12] \
        {c VSS VDD} \
        [list g $select $select 0.42 0.64] \
        [list c $selectn $selectn] \
        {b} \
        [list c $low $high] \
        [list g $selectn $selectn 0.50 0.70] \
        [list c $node $node] \
        [list g $select $select 0.50 0.70] \
        [list c ~ $low] \
        {b n} \
        [list c $high $high] \
        [list g $second $second 0.42 0.64] \
        {c VSS VDD} \
        [list g $first $first 0.42 0.64] \
        [list c $low $low]]

    # gap tracks and Metal2 levels
    set low_track  1.44
    set high_track 1.96
    set nlev  0.73
    set plev1 2.75
    set plev2 3.16

    # gate contacts
    gate_contact 1  $low_track  both  0.085
    gate_contact 3  $high_track both -0.085
    gate_contact 7  $high_track both -0.085
    gate_contact 9  $high_track both  0.085
    gate_contact 13 $high_track both  0.085
    gate_contact 15 $low_track  both -0.085

    # output, select, node and both data straps
    foreach index {0 4 8 12 16} {
        strap $index
    }

    # Vias on a pad beside a strap sit 0.04 um further out, clear of it.

    # inner node to the output inverter
    set x [expr {[px 1] + 0.04}]
    via $x $low_track
    m1v $x 1.02 $low_track
    via [cx 8] $low_track
    m2h $low_track $x [cx 8]

    # select: inverter and pass gates
    set x3 [expr {[px 3] - 0.04}]
    set x9 [expr {[px 9] + 0.04}]
    via $x3 $high_track
    via $x9 $high_track
    m1v $x9 $high_track 2.40
    m2h $high_track $x3 $x9

    # select wire, for the pin
    set e [expr {$::rule(via) / 2.0 + $::rule(via_cap)}]
    set ::select_wire [list [expr {$x3 - $e}] [expr {$high_track - 0.10}] \
                           [expr {$x9 + $e}] [expr {$high_track + 0.10}]]

    # select complement to the pass gates
    m1h $high_track [cx 4] [px 7]

    # low data to the pass gates, and to the buffer's gate
    if {$buffered} {
        m1h $high_track [px 13] [cx 16]
    }
    via [cx 6] $nlev
    m1v [cx 6] 0.46 0.99
    via [cx 16] $nlev
    m2h $nlev [cx 6] [cx 16]
    via [cx 10] $plev2
    via [cx 16] $plev2
    m2h $plev2 [cx 10] [cx 16]

    # high data to the pass gates
    via [cx 6] $plev1
    via [cx 12] $plev1
    m2h $plev1 [cx 6] [cx 12]
}

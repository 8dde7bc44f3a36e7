# ----------------------------------------------------------------------------
# draw.tcl   device columns and wiring for arithcells layouts
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] template.tcl]

# ----------------------------------------------------------------------------
# Drawing rules, in um (SG13G2 layout rules)
# ----------------------------------------------------------------------------

array set rule {
    cont          0.16
    cont_space    0.18
    cont_active   0.07
    cont_gate     0.11
    sd_extension  0.23
    gate          0.13
    gate_cap      0.18
    poly_space    0.18
    pad           0.30
    active_space  0.21
    m1_cap        0.05
    m1_width      0.16
    via           0.20
    via_cap       0.045
    m2_width      0.20
    n_bottom      0.48
    p_top         3.30
    edge          0.14
}

# ----------------------------------------------------------------------------
# Column placement
# ----------------------------------------------------------------------------
#
# A cell is a list of columns from left to right:
#   {c NNET PNET [CUTS]}    diffusion contact; "-" leaves that side empty,
#                           CUTS caps the cuts a side (clears the gap tracks)
#   {g NGATE PGATE WN WP}   gate; "-" for no device on that side
#   {b}                     diffusion break
#   {b n} or {b p}          break on the other side only; the named side's
#                           diffusion runs on between the two contacts
#   {s W}                   W um more room, to clear a pad from a strap
# Placing fills the array col(INDEX,...) with the x of each column.

proc place_columns {columns} {
    global rule col cellcols
    set cellcols $columns
    array unset col
    set x $rule(edge)
    set last b
    set index 0
    foreach item $columns {
        set kind [lindex $item 0]
        switch -- $kind {
            c {
                if {$last eq "b"} {
                    set left [expr {$x + $rule(cont_active)}]
                } else {
                    set left [expr {$x + $rule(cont_gate)}]
                }
                set col($index,x1) $left
                set col($index,x2) [expr {$left + $rule(cont)}]
                set x $col($index,x2)
            }
            g {
                set left [expr {$x + $rule(cont_gate)}]
                set col($index,x1) $left
                set col($index,x2) [expr {$left + $rule(gate)}]
                set x $col($index,x2)
            }
            b {
                set col($index,x1) $x
                set x [expr {$x + 2 * $rule(cont_active) + $rule(active_space)}]
                set col($index,x2) $x
            }
            s {
                set col($index,x1) $x
                set x [expr {$x + [lindex $item 1]}]
                set col($index,x2) $x
                set kind $last
            }
        }
        set col($index,xc) [expr {($col($index,x1) + $col($index,x2)) / 2.0}]
        set last $kind
        incr index
    }
    return [expr {$x + $rule(cont_active) + $rule(edge)}]
}

# x centre of column INDEX
proc cx {index} {
    global col
    return $col($index,xc)
}

# x centre of the contact pad of gate column INDEX
proc px {index} {
    global col
    return $col($index,pad)
}

# Metal1 strap of contact column INDEX from its n cuts to its p cuts
proc strap {index} {
    global col
    m1v [cx $index] $col($index,n,y1) $col($index,p,y2)
}

# next column that is not a spacer, in direction STEP
proc neighbour {index step} {
    global cellcols
    set index [expr {$index + $step}]
    while {[lindex $cellcols $index 0] eq "s"} {
        set index [expr {$index + $step}]
    }
    return $index
}

# device width of a gate column on one side, 0 if none
proc gate_width {index side} {
    global cellcols
    set item [lindex $cellcols $index]
    if {[lindex $item 0] ne "g"} {
        return 0
    }
    lassign $item kind ngate pgate wn wp
    if {$side eq "n"} {
        return [expr {$ngate eq "-" ? 0 : $wn}]
    }
    return [expr {$pgate eq "-" ? 0 : $wp}]
}

# y range of a diffusion of width W on a side
proc strip_y {side width} {
    global rule
    if {$side eq "n"} {
        return [list $rule(n_bottom) [expr {$rule(n_bottom) + $width}]]
    }
    return [list [expr {$rule(p_top) - $width}] $rule(p_top)]
}

# ----------------------------------------------------------------------------
# Devices, diffusion and contacts
# ----------------------------------------------------------------------------

proc draw_columns {} {
    global rule col cellcols
    set count [llength $cellcols]
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $cellcols $index]
        switch -- [lindex $item 0] {
            g { draw_gate $index $item }
            c { draw_contact_column $index $item }
        }
    }
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $cellcols $index]
        if {[lindex $item 0] eq "b" && [llength $item] > 1} {
            bridge $index [lindex $item 1]
        }
    }
}

# diffusion on one side across a break
proc bridge {index side} {
    global rule col
    set left  [neighbour $index -1]
    set right [neighbour $index 1]
    set width [expr {min([column_width $left $side], [column_width $right $side])}]
    lassign [strip_y $side $width] y1 y2
    set diff [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    paint_um $diff $col($left,x2) $y1 $col($right,x1) $y2
}

proc draw_gate {index item} {
    global rule col
    lassign $item kind ngate pgate wn wp
    set x1 $col($index,x1)
    set x2 $col($index,x2)
    foreach side {n p} net [list $ngate $pgate] width [list $wn $wp] {
        if {$net eq "-"} continue
        lassign [strip_y $side $width] y1 y2
        set diff [expr {$side eq "n" ? "ndiff" : "pdiff"}]
        set fet  [expr {$side eq "n" ? "nfet" : "pfet"}]
        # Source and drain reach 0.23 um past the gate at full width (Act.c),
        # and on to the cuts across a spacer.
        set left  [expr {$x1 - $rule(sd_extension)}]
        set right [expr {$x2 + $rule(sd_extension)}]
        set before [neighbour $index -1]
        set after  [neighbour $index 1]
        if {[lindex $::cellcols $before 0] eq "c"} {
            set left [expr {min($left, $col($before,x2))}]
        }
        if {[lindex $::cellcols $after 0] eq "c"} {
            set right [expr {max($right, $col($after,x1))}]
        }
        paint_um $diff $left $y1 $right $y2
        paint_um poly $x1 [expr {$y1 - $rule(gate_cap)}] $x2 [expr {$y2 + $rule(gate_cap)}]
        paint_um $fet $x1 $y1 $x2 $y2
    }
    # one net on both sides: join the poly across the gap
    if {$ngate eq $pgate && $ngate ne "-"} {
        set ytop [expr {$rule(n_bottom) + $wn}]
        set ybot [expr {$rule(p_top) - $wp}]
        paint_um poly $x1 $ytop $x2 $ybot
    }
}

# Narrowest device next to a contact column on one side. The column is
# drawn that wide, so a wider neighbour's diffusion steps back at the cut
# and not beside the narrower gate, whose poly needs 0.07 um from it (Gat.d).
proc column_width {index side} {
    set width 0
    foreach neighbour [list [neighbour $index -1] [neighbour $index 1]] {
        set w [gate_width $neighbour $side]
        if {$w > 0 && ($width == 0 || $w < $width)} {
            set width $w
        }
    }
    return $width
}

# A net "~" gives diffusion without a contact, "-" no diffusion.
proc draw_contact_column {index item} {
    global rule col
    lassign $item kind nnet pnet most
    set x1 $col($index,x1)
    foreach side {n p} net [list $nnet $pnet] {
        if {$net eq "-"} continue
        set width [column_width $index $side]
        if {$width == 0} {
            error "contact column $index has no device on side $side"
        }
        lassign [strip_y $side $width] y1 y2
        set diff [expr {$side eq "n" ? "ndiff" : "pdiff"}]
        set cut  [expr {$side eq "n" ? "ndc" : "pdc"}]
        paint_um $diff [expr {$x1 - $rule(cont_active)}] $y1 \
            [expr {$x1 + $rule(cont) + $rule(cont_active)}] $y2
        if {$net eq "~"} continue
        set cuts [cuts_for $width]
        if {$most ne ""} {
            set cuts [expr {min($cuts, $most)}]
        }
        set span [expr {$cuts * $rule(cont) + ($cuts - 1) * $rule(cont_space)}]
        set ylow [expr {($y1 + $y2 - $span) / 2.0}]
        for {set k 0} {$k < $cuts} {incr k} {
            set y [expr {$ylow + $k * ($rule(cont) + $rule(cont_space))}]
            paint_um $cut $x1 $y [expr {$x1 + $rule(cont)}] [expr {$y + $rule(cont)}]
        }
        set col($index,$side,y1) [expr {$ylow - $rule(m1_cap)}]
        set col($index,$side,y2) [expr {$ylow + $span + $rule(m1_cap)}]
        paint_um metal1 $x1 $col($index,$side,y1) [expr {$x1 + $rule(cont)}] $col($index,$side,y2)

        # supply columns strap straight to their rail
        if {$net eq "VSS"} {
            paint_um metal1 $x1 0 [expr {$x1 + $rule(cont)}] $col($index,$side,y2)
        } elseif {$net eq "VDD"} {
            paint_um metal1 $x1 $col($index,$side,y1) [expr {$x1 + $rule(cont)}] $::row(height)
        }
    }
}

# cuts that fit along a diffusion of the given width
proc cuts_for {width} {
    global rule
    set room [expr {$width - 2 * $rule(cont_active) + $rule(cont_space) + 1e-6}]
    return [expr {max(1, int(floor($room / ($rule(cont) + $rule(cont_space)))))}]
}

# ----------------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------------

# Poly contact on gate column INDEX, pad centred at y. SIDE n or p joins the
# pad to that side's gate only (a split gate); both joins the whole gate.
# The Metal1 cap is vertical, so the pad's metal is 0.16 wide. SHIFT moves
# the pad sideways, away from a neighbour's strap; 0.085 lines the pad's
# edge up with the gate's.
proc gate_contact {index y {side both} {shift 0}} {
    global rule col
    set xc [expr {$col($index,xc) + $shift}]
    set half [expr {$rule(pad) / 2.0}]
    set c [expr {$rule(cont) / 2.0}]
    paint_um poly [expr {$xc - $half}] [expr {$y - $half}] [expr {$xc + $half}] [expr {$y + $half}]
    paint_um pc [expr {$xc - $c}] [expr {$y - $c}] [expr {$xc + $c}] [expr {$y + $c}]
    paint_um metal1 [expr {$xc - $c}] [expr {$y - $c - $rule(m1_cap)}] \
        [expr {$xc + $c}] [expr {$y + $c + $rule(m1_cap)}]
    set col($index,pad) $xc
    set x1 $col($index,x1)
    set x2 $col($index,x2)
    if {$side in {n both} && [gate_width $index n] > 0} {
        paint_um poly $x1 $rule(n_bottom) $x2 $y
    }
    if {$side in {p both} && [gate_width $index p] > 0} {
        paint_um poly $x1 $y $x2 $rule(p_top)
    }
}

# ----------------------------------------------------------------------------
# Wires and vias
# ----------------------------------------------------------------------------

# Metal1 box
proc m1 {x1 y1 x2 y2} { paint_um metal1 $x1 $y1 $x2 $y2 }

# Metal1 as wide as a via landing, from y1 to y2, to meet M1.d
proc landing {x y1 y2} {
    global rule
    set h [expr {$rule(via) / 2.0 + 0.005}]
    paint_um metal1 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# horizontal Metal1 of standard width centred on y
proc m1h {y x1 x2} {
    global rule
    set h [expr {$rule(m1_width) / 2.0}]
    paint_um metal1 [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

# vertical Metal1 of standard width centred on x
proc m1v {x y1 y2} {
    global rule
    set h [expr {$rule(m1_width) / 2.0}]
    paint_um metal1 [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# Metal2 box
proc m2 {x1 y1 x2 y2} { paint_um metal2 $x1 $y1 $x2 $y2 }

# horizontal Metal2 centred on y, ends covering vias at x1 and x2
proc m2h {y x1 x2} {
    global rule
    set h [expr {$rule(m2_width) / 2.0}]
    set e [expr {$rule(via) / 2.0 + $rule(via_cap)}]
    paint_um metal2 [expr {min($x1, $x2) - $e}] [expr {$y - $h}] [expr {max($x1, $x2) + $e}] [expr {$y + $h}]
}

# vertical Metal2 centred on x, ends covering vias at y1 and y2
proc m2v {x y1 y2} {
    global rule
    set h [expr {$rule(m2_width) / 2.0}]
    set e [expr {$rule(via) / 2.0 + $rule(via_cap)}]
    paint_um metal2 [expr {$x - $h}] [expr {min($y1, $y2) - $e}] [expr {$x + $h}] [expr {max($y1, $y2) + $e}]
}

# Via1 centred at x, y. The Metal1 landing is capped along M1DIR and the
# Metal2 landing along M2DIR (v: caps above and below, h: left and right).
# A landing alone is under the 0.09 um2 of M1.d; the caller adds metal.
proc via {x y {m1dir v} {m2dir h}} {
    global rule
    set v [expr {$rule(via) / 2.0}]
    set near [expr {$v + 0.005}]
    set far  [expr {$v + $rule(via_cap)}]
    if {$m1dir eq "h"} {
        paint_um metal1 [expr {$x - $far}] [expr {$y - $near}] [expr {$x + $far}] [expr {$y + $near}]
    } else {
        paint_um metal1 [expr {$x - $near}] [expr {$y - $far}] [expr {$x + $near}] [expr {$y + $far}]
    }
    if {$m2dir eq "h"} {
        paint_um metal2 [expr {$x - $far}] [expr {$y - $v}] [expr {$x + $far}] [expr {$y + $v}]
    } else {
        paint_um metal2 [expr {$x - $v}] [expr {$y - $far}] [expr {$x + $v}] [expr {$y + $far}]
    }
    paint_um via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
}

# Metal1 pin over a box
proc pin {name x1 y1 x2 y2 {class input}} {
    paint_um metal1 $x1 $y1 $x2 $y2
    pin_um $name metal1 $x1 $y1 $x2 $y2 signal $class
}

# More of a pin, over metal already drawn. A pin whose Metal1 lies under
# the cell's own Metal2 has no room for a router's Via1, so the Metal2 of
# its net is labelled as well.
proc pin_also {name layer x1 y1 x2 y2 {class input}} {
    pin_um $name $layer $x1 $y1 $x2 $y2 signal $class
}

# ----------------------------------------------------------------------------
# Cell frame
# ----------------------------------------------------------------------------

# Starts a cell in the current folder: places the columns, draws the row
# for the width they need, rounded up to whole sites, and the devices.
proc begin_cell {name columns} {
    global rule row
    # always drawn afresh
    file delete -force $name.mag
    load $name
    box 0 0 0 0
    set need [place_columns $columns]
    set sites [expr {int(ceil($need / $row(site) - 1e-6))}]
    set width [expr {$sites * $row(site)}]
    # centre the columns in the cell
    shift_columns [expr {round((($width - $need) / 2.0) * 200) / 200.0}]
    set ::cell_width $width
    draw_row $sites
    draw_columns
    return $sites
}

proc shift_columns {dx} {
    global col
    foreach key [array names col *,x*] {
        set col($key) [expr {$col($key) + $dx}]
    }
}

# Checks, saves, and writes the pSD band into the file. This Magic writes a
# MASKHINTS_PSD property empty on save, so the line is added to the saved
# file, from which Magic reads it back when it loads the cell.
proc end_cell {name} {
    global row
    drc check
    drc catchup
    set errors [drc listall why]
    save $name
    set width $::cell_width
    set fd [open $name.mag]
    set text [read $fd]
    close $fd

    # file units are 10 nm, or 5 nm under magscale 1 2
    set scale 100
    if {[regexp {\nmagscale 1 2\n} $text]} {
        set scale 200
    }
    set hint [format "string MASKHINTS_PSD %d %d %d %d" \
                  [expr {int(round(-$row(psd_side) * $scale))}] \
                  [expr {int(round($row(psd_lo) * $scale))}] \
                  [expr {int(round(($width + $row(psd_side)) * $scale))}] \
                  [expr {int(round($row(psd_hi) * $scale))}]]
    if {![regsub {<< properties >>\n} $text "<< properties >>\n$hint\n" text]} {
        error "$name.mag has no properties section"
    }
    set fd [open $name.mag w]
    puts -nonewline $fd $text
    close $fd
    if {[llength $errors] > 0} {
        puts stderr "drc: $errors"
        return 1
    }
    return 0
}

# ----------------------------------------------------------------------------
# One-cut contacts, poly contacts and poly wires
# ----------------------------------------------------------------------------

# One diffusion cut of column INDEX on SIDE, its lower edge at y. CAPS h
# puts the Metal1 end caps left and right, so the metal is only as tall as
# the cut and a wire can pass 0.18 um above or below it.
proc one_cut {index side y {caps h}} {
    global rule
    set cut [expr {$side eq "n" ? "ndc" : "pdc"}]
    set x [cx $index]
    set c [expr {$rule(cont) / 2.0}]
    paint_um $cut [expr {$x - $c}] $y [expr {$x + $c}] [expr {$y + $rule(cont)}]
    if {$caps eq "h"} {
        set e [expr {$c + $rule(m1_cap)}]
        paint_um metal1 [expr {$x - $e}] $y [expr {$x + $e}] [expr {$y + $rule(cont)}]
    } else {
        paint_um metal1 [expr {$x - $c}] [expr {$y - $rule(m1_cap)}] \
            [expr {$x + $c}] [expr {$y + $rule(cont) + $rule(m1_cap)}]
    }
}

# Poly contact centred at x, y, with its pad and Metal1 capped along CAPS
proc poly_contact {x y {caps v}} {
    global rule
    set half [expr {$rule(pad) / 2.0}]
    set c [expr {$rule(cont) / 2.0}]
    set e [expr {$c + $rule(m1_cap)}]
    paint_um poly [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint_um pc [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    if {$caps eq "h"} {
        paint_um metal1 [expr {$x - $e}] [expr {$y - $c}] [expr {$x + $e}] [expr {$y + $c}]
    } else {
        paint_um metal1 [expr {$x - $c}] [expr {$y - $e}] [expr {$x + $c}] [expr {$y + $e}]
    }
}

# horizontal poly of gate width centred on y
proc polyh {y x1 x2} {
    global rule
    set h [expr {$rule(gate) / 2.0}]
    paint_um poly [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

# vertical poly of gate width centred on x, its ends squared past y1 and y2
proc polyv {x y1 y2} {
    global rule
    set h [expr {$rule(gate) / 2.0}]
    paint_um poly [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Strap of contact column INDEX broken by a poly section: Metal1 from each
# row's contact to its own poly contact at x + DX, poly between the two, so
# a Metal1 wire can cross the column between Y1 and Y2.
proc poly_strap {index dx y1 y2} {
    global col
    set x [expr {[cx $index] + $dx}]
    poly_contact $x $y1 h
    poly_contact $x $y2 h
    polyv $x $y1 $y2
    m1v [cx $index] $col($index,n,y1) [expr {$y1 + 0.08}]
    m1v [cx $index] [expr {$y2 - 0.08}] $col($index,p,y2)
    return $x
}

# gate poly of column INDEX on one side, run on into the gap to y
proc gate_to {index side y} {
    global rule col
    if {$side eq "n"} {
        paint_um poly $col($index,x1) $rule(n_bottom) $col($index,x2) $y
    } else {
        paint_um poly $col($index,x1) $y $col($index,x2) $rule(p_top)
    }
}

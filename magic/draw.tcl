# ----------------------------------------------------------------------------
# draw.tcl   device and wiring primitives for arithcells layouts
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] template.tcl]

# ----------------------------------------------------------------------------
# Drawing rules, in um (SG13G2 layout rules)
# ----------------------------------------------------------------------------

array set rule {
    cont        0.16
    cont_space  0.18
    cont_active 0.07
    cont_gate   0.11
    cont_poly   0.07
    gate_length 0.13
    gate_cap    0.18
    m1_cap      0.05
    m1_width    0.16
}

# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

# Number of contact cuts that fit along a diffusion of the given width.
proc cuts_for {width} {
    global rule
    set room [expr {$width - 2 * $rule(cont_active) + $rule(cont_space) + 1e-6}]
    return [expr {max(1, int(floor($room / ($rule(cont) + $rule(cont_space)))))}]
}

# A column of diffusion contacts centred on y_mid, with Metal1 endcaps.
proc diff_contact {type x y_mid width} {
    global rule
    set n [cuts_for $width]
    set span [expr {$n * $rule(cont) + ($n - 1) * $rule(cont_space)}]
    set y1 [expr {$y_mid - $span / 2.0}]
    for {set k 0} {$k < $n} {incr k} {
        set y [expr {$y1 + $k * ($rule(cont) + $rule(cont_space))}]
        paint_um $type $x $y [expr {$x + $rule(cont)}] [expr {$y + $rule(cont)}]
    }
    paint_um metal1 $x [expr {$y1 - $rule(m1_cap)}] [expr {$x + $rule(cont)}] [expr {$y1 + $span + $rule(m1_cap)}]
}

# A poly contact with its poly pad; x, y is the lower left of the cut.
proc poly_contact {x y} {
    global rule
    set c $rule(cont)
    set e $rule(cont_poly)
    paint_um poly [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $c + $e}] [expr {$y + $c + $e}]
    paint_um pc $x $y [expr {$x + $c}] [expr {$y + $c}]
    paint_um metal1 [expr {$x - $rule(m1_cap)}] $y [expr {$x + $c + $rule(m1_cap)}] [expr {$y + $c}]
}

# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------

proc m1 {x1 y1 x2 y2} { paint_um metal1 $x1 $y1 $x2 $y2 }
proc poly {x1 y1 x2 y2} { paint_um poly $x1 $y1 $x2 $y2 }

# A vertical gate of the standard length from y1 to y2, left edge at x.
proc gate {x y1 y2} {
    global rule
    paint_um poly $x $y1 [expr {$x + $rule(gate_length)}] $y2
}

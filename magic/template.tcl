# ----------------------------------------------------------------------------
# template.tcl   row template for arithcells layouts (Magic)
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Row numbers, in um, as measured from sg13g2_stdcell
# ----------------------------------------------------------------------------

array set row {
    height         3.78
    site           0.48
    rail_vss_lo   -0.22
    rail_vss_hi    0.22
    rail_vdd_lo    3.56
    rail_vdd_hi    4.00
    subtie_lo     -0.15
    subtie_hi      0.15
    subtie_psd_lo -0.18
    subtie_psd_hi  0.18
    psd_side       0.07
    welltie_lo     3.63
    welltie_hi     3.93
    cont_size      0.16
    cont_first     0.16
    cont_pitch     0.48
    nwell_side     0.24
    nwell_lo       1.75
    nwell_hi       4.17
    psd_lo         1.76
    psd_hi         3.60
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# Magic's database grid here is 5 nm, so 200 units make one micron.
# Properties take database units, boxes take microns with a suffix.
proc db {um} {
    return [expr {int(round($um * 200.0))}]
}

proc um {value} {
    return [format %.3fum $value]
}

proc paint_um {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin_um {name layer x1 y1 x2 y2 {use signal} {class input}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    port use $use
    port class $class
}

# ----------------------------------------------------------------------------
# Rails, ties, wells, implant and boundary for a cell of N sites
# ----------------------------------------------------------------------------

proc draw_row {sites} {
    global row
    set width [expr {$sites * $row(site)}]
    set half  [expr {$row(cont_size) / 2.0}]

    # rails
    paint_um metal1 0 $row(rail_vss_lo) $width $row(rail_vss_hi)
    paint_um metal1 0 $row(rail_vdd_lo) $width $row(rail_vdd_hi)

    # substrate and well ties
    paint_um psd 0 $row(subtie_lo) $width $row(subtie_hi)
    paint_um nsd 0 $row(welltie_lo) $width $row(welltie_hi)
    set tie_vss [expr {($row(subtie_lo) + $row(subtie_hi)) / 2.0}]
    set tie_vdd [expr {($row(welltie_lo) + $row(welltie_hi)) / 2.0}]
    for {set x $row(cont_first)} {$x + $row(cont_size) <= $width} {set x [expr {$x + $row(cont_pitch)}]} {
        paint_um psc $x [expr {$tie_vss - $half}] [expr {$x + $row(cont_size)}] [expr {$tie_vss + $half}]
        paint_um nsc $x [expr {$tie_vdd - $half}] [expr {$x + $row(cont_size)}] [expr {$tie_vdd + $half}]
    }

    # n-well
    paint_um nwell -$row(nwell_side) $row(nwell_lo) [expr {$width + $row(nwell_side)}] $row(nwell_hi)

    # The pSD band over the pMOS row is written into the saved file by
    # end_cell in draw.tcl, because this Magic saves MASKHINTS_PSD empty.

    # boundary and abstract
    units internal
    property FIXED_BBOX [list 0 0 [db $width] [db $row(height)]]
    units microns
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"

    # supply pins
    pin_um VDD metal1 0 $row(rail_vdd_lo) $width $row(rail_vdd_hi) power inout
    pin_um VSS metal1 0 $row(rail_vss_lo) $width $row(rail_vss_hi) ground inout
    return $width
}

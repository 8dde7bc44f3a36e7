# ----------------------------------------------------------------------------
# arc_cmp42_1.tcl   layout of arc_cmp42_1 (Magic)
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. magic draw.tcl]
cd [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Columns: CO output and X1 inverters with the CO gates, module 1a with the
# X2 inverter and buffer, module 1c, X3 inverter, module 1b with the X4
# inverter and buffer, C gates, CI inverter, C output inverter, S gates and
# the S output inverter
# ----------------------------------------------------------------------------

begin_cell arc_cmp42_1 {
    {c CO CO}
    {g nco nco 0.74 1.12}
    {c VSS VDD 1}
    {s 0.15}
    {g X1 X1 0.42 0.64}
    {c x1n x1n}
    {b p}
    {c x3n ~}
    {s 0.24}
    {g xa xa 0.50 0.70}
    {c nco nco}
    {g xan xan 0.50 0.70}
    {c x1n x3n}
    {b}
    {c x2b x2b}
    {g x2n x2n 0.42 0.64}
    {c VSS VDD}
    {g X2 X2 0.42 0.64}
    {c x2n x2n}
    {s 0.24}
    {g x1n - 0.50 0}
    {c xan xan}
    {g X1 xa 0.50 0.30}
    {s 0.085}
    {c x2b VDD}
    {s 0.085}
    {g x1n xan 0.50 0.30}
    {c xa xa}
    {g X1 - 0.50 0}
    {c x2n -}
    {b}
    {s 0.55}
    {c xbn -}
    {g xa - 0.50 0}
    {c xd xd}
    {g xan xdn 0.50 0.30}
    {s 0.085}
    {c xb VDD}
    {s 0.085}
    {g xa xd 0.50 0.30}
    {c xdn xdn}
    {g xan - 0.50 0}
    {s 0.24}
    {c xbn -}
    {b}
    {c x3n x3n}
    {g X3 X3 0.42 0.64}
    {c VSS VDD}
    {b}
    {c x4b x4b}
    {g x4n x4n 0.42 0.64}
    {c VSS VDD}
    {g X4 X4 0.42 0.64}
    {c x4n x4n}
    {s 0.24}
    {g x3n - 0.50 0}
    {c xbn xbn}
    {g X3 xb 0.50 0.30}
    {s 0.085}
    {c x4b VDD}
    {s 0.205}
    {g x3n xbn 0.50 0.30}
    {c xb xb}
    {g X3 - 0.50 0}
    {c x4n cin}
    {g xdn xdn 0.50 0.70}
    {c nc nc}
    {g xd xd 0.50 0.70}
    {s 0.24}
    {c ~ x4n}
    {b n}
    {c cin cin}
    {g CI CI 0.42 0.64}
    {c VSS VDD}
    {s 0.15}
    {g nc nc 0.74 1.12}
    {c C C}
    {b}
    {c xd xdn}
    {g CI CI 0.50 0.70}
    {c ns ns}
    {g cin cin 0.50 0.70}
    {s 0.26}
    {c ~ xd}
    {b}
    {c - -}
    {b}
    {c VSS VDD}
    {g ns ns 0.74 1.12}
    {c S S}
}

# ----------------------------------------------------------------------------
# Metal2 tracks, 0.41 um apart, all clear of the rail bands
# ----------------------------------------------------------------------------

set t1 0.62
set t2 1.03
set t3 1.44
set t4 1.85
set t5 2.26
set t6 2.67
set t7 3.08

# ----------------------------------------------------------------------------
# Local primitives
# ----------------------------------------------------------------------------

# Path on LAYER through x y corners, 0.20 um wide with square ends that
# cover each corner; vias at the ends draw their own caps.
proc wire_path {layer args} {
    global rule
    set h [expr {$rule(m2_width) / 2.0}]
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        if {$xb eq ""} break
        paint_um $layer [expr {min($xa, $xb) - $h}] [expr {min($ya, $yb) - $h}] \
            [expr {max($xa, $xb) + $h}] [expr {max($ya, $yb) + $h}]
    }
}

proc m2path {args} { wire_path metal2 {*}$args }
proc m3path {args} { wire_path metal3 {*}$args }

# Via2 centred at x, y, the Metal3 landing capped left and right and the
# Metal2 landing along M2DIR
proc via2 {x y {m2dir h}} {
    global rule
    set v   [expr {$rule(via) / 2.0}]
    set far [expr {$v + $rule(via_cap)}]
    if {$m2dir eq "h"} {
        paint_um metal2 [expr {$x - $far}] [expr {$y - $v}] [expr {$x + $far}] [expr {$y + $v}]
    } else {
        paint_um metal2 [expr {$x - $v}] [expr {$y - $far}] [expr {$x + $v}] [expr {$y + $far}]
    }
    paint_um metal3 [expr {$x - $far}] [expr {$y - $v}] [expr {$x + $far}] [expr {$y + $v}]
    paint_um via2 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
}

# A Metal2 wire on t3 from x FROM to x TO that passes over an input
# inverter leaves Metal2 there for Metal3 on track HOP, so that the input
# can take a Via1 at x XV and Metal2 of its own from t2 to t3. That pad
# runs on along t2 to x REACH, out of the hop's Metal3, where a router's
# Via2 finds open Metal3.
proc t3_hop {from to xv hop reach} {
    global t2 t3
    set in  [expr {$xv - 0.545}]
    set out [expr {$xv + 0.555}]
    m2path $from $t3 $in $t3
    m2path $out $t3 $to $t3
    via2 $in $t3
    via2 $out $t3
    m3path $in $t3 $in $hop $out $hop $out $t3
    via $xv $t3 h h
    m2 [expr {$xv - 0.19}] [expr {$t2 - 0.10}] [expr {$xv + 0.07}] [expr {$t3 + 0.10}]
    m2 $reach [expr {$t2 - 0.10}] [expr {$xv + 0.07}] [expr {$t2 + 0.10}]
}

# Via1 with a Via2 stacked on it, Metal3 capped left and right. The
# Metal2 between runs along the track from x1 to x2, and down to y1 if
# given, for M2.d.
proc via12 {x y x1 x2 {y1 ""}} {
    via $x $y
    via2 $x $y
    if {$y1 eq ""} {
        set y1 [expr {$y - 0.10}]
    }
    m2 $x1 $y1 $x2 [expr {$y + 0.10}]
}

# Lone n contact in column INDEX, whose diffusion runs along the row from
# column LEFT across the break between. place_columns finds no device beside
# it, so the column is listed as {c - -} and drawn here.
proc lone_n_contact {index left width} {
    global rule col
    lassign [strip_y n $width] y1 y2
    set x1 $col($index,x1)
    paint_um ndiff $col($left,x2) $y1 [expr {$x1 + $rule(cont) + $rule(cont_active)}] $y2
    set cuts [cuts_for $width]
    set span [expr {$cuts * $rule(cont) + ($cuts - 1) * $rule(cont_space)}]
    set ylow [expr {($y1 + $y2 - $span) / 2.0}]
    for {set k 0} {$k < $cuts} {incr k} {
        set y [expr {$ylow + $k * ($rule(cont) + $rule(cont_space))}]
        paint_um ndc $x1 $y [expr {$x1 + $rule(cont)}] [expr {$y + $rule(cont)}]
    }
    set col($index,n,y1) [expr {$ylow - $rule(m1_cap)}]
    set col($index,n,y2) [expr {$ylow + $span + $rule(m1_cap)}]
    paint_um metal1 $x1 $col($index,n,y1) [expr {$x1 + $rule(cont)}] $col($index,n,y2)
}

# Via on the pad of gate INDEX, OFFSET from the pad's centre. Vias on a pad
# beside a strap sit 0.04 um further out, clear of the strap. The landing
# grows 0.14 um up or down to reach the 0.09 um2 of M1.d.
proc pad_via {index y offset {grow down}} {
    set x [expr {[px $index] + $offset}]
    via $x $y
    if {$grow eq "up"} {
        landing $x [expr {$y - 0.145}] [expr {$y + 0.285}]
    } else {
        landing $x [expr {$y - 0.285}] [expr {$y + 0.145}]
    }
    return $x
}

# Metal1 from the n cuts of column INDEX up to a via at y
proc n_stub {index y} {
    global col
    m1v [cx $index] $col($index,n,y1) [expr {$y + 0.145}]
    via [cx $index] $y
}

# Metal1 from the p cuts of column INDEX down to a via at y
proc p_stub {index y} {
    global col
    m1v [cx $index] [expr {$y - 0.145}] $col($index,p,y2)
    via [cx $index] $y
}

# Via at T1 on a lone diffusion contact, with Metal1 for M1.d
proc low_via {index} {
    global t1
    via [cx $index] $t1
    landing [cx $index] 0.40 0.875
}

# Metal1 riser from the pad of gate INDEX, centred at y, up to a via at
# ytop. The pad sits at the gate's edge and the riser 0.025 um beyond it.
proc riser {index y ytop} {
    set x [expr {[px $index] + 0.025}]
    paint_um metal1 [expr {[px $index] - 0.08}] [expr {$y - 0.13}] \
        [expr {$x + 0.105}] [expr {$ytop + 0.145}]
    via $x $ytop
    return $x
}

# output pin over the strap of column INDEX
proc out_pin {name index} {
    global col
    pin $name [expr {[cx $index] - 0.08}] $col($index,n,y1) \
        [expr {[cx $index] + 0.08}] $col($index,p,y2) output
}

lone_n_contact 85 83 0.50

# ----------------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------------

gate_contact 1  $t3 both  0.085
gate_contact 4  $t4 both -0.085
gate_contact 9  $t5 both -0.085
gate_contact 11 $t5 both  0.085
gate_contact 15 $t5 both  0.085
gate_contact 17 $t3 both -0.085
gate_contact 20 $t3 both -0.085
gate_contact 22 $t4 n     0.085
gate_contact 22 $t6 p     0.085
gate_contact 26 $t3 n    -0.085
gate_contact 26 $t5 p    -0.085
gate_contact 28 $t4 both  0.085
gate_contact 33 $t4 both -0.085
gate_contact 35 $t3 n     0.085
gate_contact 35 $t5 p     0.085
gate_contact 39 $t4 n    -0.085
gate_contact 39 $t6 p    -0.085
gate_contact 41 $t3 both  0.085
gate_contact 46 $t4 both  0.085
gate_contact 50 $t5 both  0.085
gate_contact 52 $t3 both -0.085
gate_contact 55 $t3 both -0.085
gate_contact 57 $t4 n     0.085
gate_contact 57 $t6 p     0.085
gate_contact 61 $t3 n    -0.085
gate_contact 61 $t5 p    -0.085
gate_contact 63 $t3 both  0.085
gate_contact 65 $t5 both -0.085
gate_contact 67 $t5 both  0.085
gate_contact 72 $t4 both  0.085
gate_contact 75 $t3 both -0.085
gate_contact 79 $t3 both -0.085
gate_contact 81 $t5 both  0.085
gate_contact 88 $t4 both -0.085

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

foreach index {0 5 10 14 18 21 27 34 40 45 49 53 56 62 66 71 76 80 89} {
    strap $index
}

# Between modules 1a and 1c, xan drops to t3, then xa to t4 and x3n to t6,
# each 0.41 um after the last, clear of the X1 via on pad 28.
set pad28   [pad_via 28 $t4 0.04]
set jog_xan [expr {$pad28 + 0.145 + 0.31}]
set jog_xa  [expr {$jog_xan + 0.41}]
set jog_x3n [expr {$jog_xa + 0.41}]

# nco: CO gates to the CO output inverter
set pad1 [pad_via 1 $t3 0.04]
via [cx 10] $t2
m2path $pad1 $t3 $pad1 $t2 [cx 10] $t2

# X1: inverter and module 1a gates
set pad4 [pad_via 4 $t4 -0.04 up]
pad_via 22 $t4 0.04
m2path $pad4 $t4 $pad28 $t4

# x1n: inverter, CO gates, module 1a gates
via [cx 5] $t3
n_stub 12 $t3
pad_via 20 $t3 -0.04 up
set pad26 [pad_via 26 $t3 -0.04]

set x2_via [expr {([cx 16] + [px 17]) / 2.0}]
set x2_reach [expr {[cx 10] + 0.36}]
t3_hop [cx 5] $pad26 $x2_via $t1 $x2_reach

# xa: module 1a strap to the CO gate and the module 1c gates
set pad9 [pad_via 9 $t5 -0.04]
via [cx 27] $t6
m1h $t6 [px 22] [cx 27]
pad_via 33 $t4 -0.04
set pad39 [pad_via 39 $t4 -0.04]
m2path $pad9 $t5 $pad9 $t6 $jog_xa $t6 $jog_xa $t4 $pad39 $t4

# xan: module 1a strap to the CO gate and the module 1c gates
set pad11 [pad_via 11 $t5 0.04]
via [cx 21] $t5
m1h $t5 [cx 21] [px 26]
pad_via 35 $t3 0.04
set pad41 [pad_via 41 $t3 0.04 up]
m2path $pad11 $t5 $jog_xan $t5 $jog_xan $t3 $pad41 $t3

# x2b: buffer to the pass devices
via [cx 14] $t1
low_via 24
m2path [cx 14] $t1 [cx 24] $t1

# x2n: inverter to the buffer gate and both chain ends
m1h $t5 [px 15] [cx 18]
via [cx 18] $t2
n_stub 29 $t2
m2path [cx 18] $t2 [cx 29] $t2

# x3n: CO gates, X3 inverter and module 1b gates. Column 7 has no p cut,
# so its Metal1 runs up over the p diffusion to t7.
m1v [cx 7] $col(7,n,y1) [expr {$t7 + 0.145}]
via [cx 7] $t7
via [cx 12] $t7
m2path [cx 7] $t7 $jog_x3n $t7 $jog_x3n $t6 [cx 45] $t6
via [cx 45] $t6
via [cx 45] $t3
pad_via 55 $t3 -0.04 up
set pad61 [pad_via 61 $t3 -0.04]
set x4_via [expr {([cx 51] + [px 52]) / 2.0}]
set rise_xbn [expr {$pad41 + 0.145 + 0.31}]
set x4_reach [expr {$rise_xbn + 0.31}]
t3_hop [cx 45] $pad61 $x4_via $t5 $x4_reach

# xd and xdn: module 1c over module 1b, xd on Metal3 along t7 and xdn on
# Metal2 along t7, then down to t6 and t5 once the module 1b strap of xbn
# is passed
set jog_xdn [expr {[cx 56] + 0.455}]
set jog_xd  [expr {$jog_xdn + 0.41}]
via12 [cx 34] $t7 [expr {[cx 34] - 0.16}] [expr {[cx 34] + 0.59}]
m1h $t6 [cx 34] [px 39]
m3path [cx 34] $t7 $jog_xd $t7
via2 $jog_xd $t7 v
m2path $jog_xd $t7 $jog_xd $t6
via [cx 40] $t7
m1h $t5 [px 35] [cx 40]
m2path [cx 40] $t7 $jog_xdn $t7 $jog_xdn $t5

# xb: module 1c middle to module 1b on Metal3 along t1, under the X4 pad
low_via 37
via12 [cx 37] $t1 [expr {[cx 37] - 0.375}] [expr {[cx 37] + 0.375}]
via12 [cx 62] $t1 [expr {[cx 59] + 0.355}] [expr {[cx 64] - 0.31}] 0.46
m3path [cx 37] $t1 [cx 62] $t1
m1h $t6 [px 57] [cx 62]

# xbn: module 1c ends, up to t5 past the last xan via, module 1b strap
n_stub 32 $t2
n_stub 43 $t2
via [cx 56] $t5
m2path [cx 32] $t2 $rise_xbn $t2 $rise_xbn $t5 [cx 56] $t5
m1h $t5 [cx 56] [px 61]

# X3: inverter and module 1b gates
set pad46 [pad_via 46 $t4 0.04 up]
pad_via 57 $t4 0.04
set pad63 [pad_via 63 $t3 0.04]
m2path $pad46 $t4 $pad63 $t4 $pad63 $t3

# x4b: buffer to the pass devices
via [cx 49] $t1
low_via 59
m2path [cx 49] $t1 [cx 59] $t1

# x4n: inverter to the buffer gate, both chain ends and the C gates
m1h $t5 [px 50] [cx 53]
via [cx 53] $t2
via [cx 64] $t1 v v
landing [cx 64] 0.40 0.875
m2path [cx 64] $t1 [cx 64] $t2
m1v [cx 69] [expr {$t2 - 0.145}] $col(69,p,y2)
via [cx 69] $t2
m2path [cx 53] $t2 [cx 69] $t2

# xdn on to the C gate and the S gates
pad_via 65 $t5 -0.04
p_stub 78 $t5
m1v [cx 85] $col(85,n,y1) [expr {$t5 + 0.145}]
via [cx 85] $t5
m2path $jog_xdn $t5 [cx 85] $t5

# xd on to the C gate and the S gates; column 83 has no n cut, so its
# Metal1 runs down to t1 and back to column 78
riser 67 $t5 $t6
m1v [cx 83] [expr {$t1 - 0.145}] $col(83,p,y2)
via [cx 83] $t6
via [cx 83] $t1
low_via 78
m2path $jog_xd $t6 [cx 83] $t6
m2path [cx 78] $t1 [cx 83] $t1

# cin: CI inverter to the C gate diffusion and the S gate
set riser81 [riser 81 $t5 $t7]
via [cx 64] $t7
via [cx 71] $t7
m2path [cx 64] $t7 $riser81 $t7

# nc: C gates to the C output inverter. It climbs to t3 well before the C
# strap, so a router's Via1 fits on the strap's lower end at any offset.
set pad75 [pad_via 75 $t3 -0.04]
set jog_nc [expr {[cx 69] + 0.55}]
via [cx 66] $t1
m2path [cx 66] $t1 $jog_nc $t1 $jog_nc $t3 $pad75 $t3

# CI: inverter to the S gates, down to t3 clear of the ns via
set pad72 [expr {[px 72] + 0.04}]
via $pad72 $t4
set pad79 [pad_via 79 $t3 -0.04]
set drop_ci [expr {[cx 80] - 0.455}]
m2path $pad72 $t4 $drop_ci $t4 $drop_ci $t3 $pad79 $t3

# ns: S gates to the S output inverter
via [cx 80] $t4
set pad88 [pad_via 88 $t4 -0.04]
m2path [cx 80] $t4 $pad88 $t4

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

pin X1 [expr {$pad4 - 0.105}]   [expr {$t4 - 0.145}] [expr {[px 4] + 0.08}]  [expr {$t4 + 0.285}]
pin_also X1 metal2 [expr {$pad4 - 0.145}] [expr {$t4 - 0.10}] [expr {$pad28 + 0.145}] [expr {$t4 + 0.10}]
pin X2 [expr {[cx 16] - 0.08}]  [expr {$t3 - 0.14}]  [expr {[px 17] + 0.08}] [expr {$t3 + 0.14}]
pin_also X2 metal2 [expr {$x2_via - 0.19}] [expr {$t2 - 0.10}] [expr {$x2_via + 0.07}] [expr {$t3 + 0.10}]
pin_also X2 metal2 $x2_reach [expr {$t2 - 0.10}] [expr {$x2_via - 0.19}] [expr {$t2 + 0.10}]
pin X3 [expr {[px 46] - 0.08}]  [expr {$t4 - 0.15}]  [expr {[cx 47] + 0.08}] [expr {$t4 + 0.15}]
pin_also X3 metal2 [expr {$pad46 - 0.145}] [expr {$t4 - 0.10}] [expr {$pad63 + 0.145}] [expr {$t4 + 0.10}]
pin X4 [expr {[cx 51] - 0.08}]  [expr {$t3 - 0.14}]  [expr {[px 52] + 0.08}] [expr {$t3 + 0.14}]
pin_also X4 metal2 [expr {$x4_via - 0.19}] [expr {$t2 - 0.10}] [expr {$x4_via + 0.07}] [expr {$t3 + 0.10}]
pin_also X4 metal2 $x4_reach [expr {$t2 - 0.10}] [expr {$x4_via - 0.19}] [expr {$t2 + 0.10}]
pin CI [expr {[px 72] - 0.08}]  [expr {$t4 - 0.15}]  [cx 73]                 [expr {$t4 + 0.23}]
pin_also CI metal2 [expr {$pad72 - 0.145}] [expr {$t4 - 0.10}] [expr {$drop_ci + 0.10}] [expr {$t4 + 0.10}]
out_pin CO 0
out_pin C  76
out_pin S  89

exit [end_cell arc_cmp42_1]

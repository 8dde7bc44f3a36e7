# ----------------------------------------------------------------------------
# build.tcl   GDS and LEF of one cell from its layout
# ----------------------------------------------------------------------------

# Magic exits 0 after quit and after an uncaught Tcl error in this script, so
# every failure below ends in exit 1 after one "error:" line on stderr.

# ----------------------------------------------------------------------------
# Layout text
# ----------------------------------------------------------------------------

# Magic loads a file that is cut short as an empty cell and only logs a
# format error, so the text is checked before the load.
proc read_layout {path} {
    if {![file readable $path]} {
        error "missing or unreadable"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "magic"} {
        error "not a Magic layout, its first line is not \"magic\""
    }
    if {[string trim [lindex $lines end]] ne "<< end >>"} {
        error "cut short, its last line is not \"<< end >>\""
    }
    return $lines
}

# port names, from the label line ahead of each port line
proc layout_ports {lines} {
    set ports {}
    set previous ""
    foreach line $lines {
        if {[regexp {^port } $line] && [regexp {^[rf]?label } $previous]} {
            set name [lindex [split [string trim $previous]] end]
            if {$name ni $ports} {
                lappend ports $name
            }
        }
        set previous $line
    }
    return $ports
}

# boxes of the labels that name an inner net, not a port, in internal units
# (the file's units are 10 nm, or 5 nm under magscale 1 2)
proc layout_net_labels {lines} {
    set scale [expr {"magscale 1 2" in $lines ? 1 : 2}]
    set boxes {}
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^rlabel \S+ (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) } $line -> x1 y1 x2 y2]
            && ![regexp {^port } $next]} {
            lappend boxes [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        }
    }
    return $boxes
}

# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------

# Magic reports a bad section through puts and keeps what it could read, so
# its messages are collected during the load and searched for read errors.
proc load_layout {path} {
    set ::load_messages ""
    rename ::puts ::load_puts
    proc ::puts {args} {
        append ::load_messages [lindex $args end] \n
        ::load_puts {*}$args
    }
    set status [catch {load $path} result]
    rename ::puts {}
    rename ::load_puts ::puts
    if {$status} {
        error "Magic could not load it: $result"
    }

    foreach line [split $::load_messages \n] {
        if {[regexp {format error|Unrecognized|Expected .* but saw|First line in file} $line]} {
            error "Magic could not read it: [string trim $line]"
        }
    }
}

# the paint must reach every edge of FIXED_BBOX, because the rails and the
# well of the row template run past them
proc check_cell {} {
    if {[catch {property FIXED_BBOX} fixed] || [llength $fixed] != 4} {
        error "the loaded cell has no FIXED_BBOX property"
    }
    select top cell
    lassign [box values] left bottom right top
    lassign $fixed fixed_left fixed_bottom fixed_right fixed_top
    set slack 0.001
    if {$left > $fixed_left + $slack || $bottom > $fixed_bottom + $slack
        || $right < $fixed_right - $slack || $top < $fixed_top - $slack} {
        error "the loaded cell's paint ($left $bottom $right $top)\
               does not cover its FIXED_BBOX ($fixed)"
    }
    return $fixed
}

# ----------------------------------------------------------------------------
# Written views
# ----------------------------------------------------------------------------

proc check_lef {path cell fixed ports} {
    if {![file exists $path]} {
        error "Magic wrote no LEF"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd

    if {![regexp -line "^MACRO $cell\$" $text]} {
        error "the LEF has no MACRO $cell"
    }
    if {![regexp -line {^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;} $text -> width height]} {
        error "the LEF has no SIZE"
    }
    lassign $fixed left bottom right top
    if {abs($width - ($right - $left)) > 0.001 || abs($height - ($top - $bottom)) > 0.001} {
        error "the LEF SIZE $width BY $height differs from FIXED_BBOX ($fixed)"
    }

    set pins {}
    foreach {match name} [regexp -all -inline -line {^\s*PIN (\S+)} $text] {
        lappend pins $name
    }
    if {[llength $ports] == 0} {
        error "the layout has no port label"
    }
    foreach port $ports {
        if {$port ni $pins} {
            error "the LEF has no PIN $port"
        }
    }
    if {![regexp -line {^END LIBRARY} $text]} {
        error "the LEF has no END LIBRARY"
    }
}

# a GDS stream ends with the ENDLIB record
proc check_gds {path} {
    if {![file exists $path]} {
        error "Magic wrote no GDS"
    }
    set fd [open $path rb]
    set data [read $fd]
    close $fd
    if {[string range $data end-3 end] ne "\x00\x04\x04\x00"} {
        error "the GDS does not end with ENDLIB"
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "error: magic/build.tcl: CELL is not set"
    exit 1
}
set cell   $env(CELL)
set root   [pwd]
set source [file join cells $cell $cell.mag]
set gds    [file join $root build gds $cell.gds]
set lef    [file join $root build lef $cell.lef]

set status [catch {
    set lines [read_layout [file join $root $source]]
    set ports [layout_ports $lines]

    file mkdir [file dirname $gds] [file dirname $lef]
    file delete $gds $lef
    load_layout [file join $root $source]
    set fixed [check_cell]

    # An inner net's label (xi of arc_xnx2_1, which the fault patch finds)
    # would stand as a pin without a port in a block's GDS, so the views
    # carry port labels alone.
    foreach box [layout_net_labels $lines] {
        box values {*}[lmap value $box {string cat $value i}]
        erase labels
    }

    gds write $gds
    check_gds $gds

    lef write $lef -pinonly
    check_lef $lef $cell $fixed $ports
} message]

# a failed build leaves no view behind for make to find up to date
if {$status} {
    file delete $gds $lef
    puts stderr "error: $source: [lindex [split $message \n] 0]"
    exit 1
}
exit 0

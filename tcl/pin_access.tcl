# ----------------------------------------------------------------------------
# pin_access.tcl   router access points over a placement array
# ----------------------------------------------------------------------------
#
# tclsh tcl/pin_access.tcl
# Runs the full array on views/lef/arc_*.lef and writes runs/pin_access.txt.
# Exits 1 when a pin has no access point, after the report is written.

namespace eval pin_access {
    variable script   [file normalize [info script]]
    variable root     [file dirname [file dirname $script]]
    variable platform [file join [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}] \
                           platforms ihp-sg13g2]
    variable report   [file join $root runs pin_access.txt]

    # array, lengths in nm
    variable site    480
    variable period  3360
    variable height  3780
    variable offsets 7
    variable rows    8
    variable orients {R0 MY MX R180}
}

proc pin_access::read_text {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc pin_access::write_text {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

proc pin_access::temporary {name} {
    return [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                pin-access-[pid]-[clock clicks]-$name]
}

# name, width in nm and signal pins of a LEF macro
proc pin_access::lef_macro {path} {
    set text [read_text $path]
    if {![regexp {\n\s*MACRO\s+(\S+)} $text match name]
        || ![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY} $text match width]} {
        error "[file tail $path] has no MACRO or SIZE"
    }
    set pins {}
    foreach {match pin} [regexp -all -inline {\n\s*PIN\s+(\S+)} $text] {
        if {$pin ni {VDD VSS}} {
            lappend pins $pin
        }
    }
    if {[llength $pins] == 0} {
        error "[file tail $path] has no signal pin"
    }
    return [list $name [expr {round($width * 1000)}] $pins]
}

# ----------------------------------------------------------------------------
# OpenROAD run
# ----------------------------------------------------------------------------

# Runs OpenROAD's pin access on the placements {name cell pins orient x y}
# in a die of the given width and height, with the platform's tracks and
# routing layers. A pin listed in skip as name/pin is left unconnected, so
# the router does not look at it. Returns the misses as {name pin}.
proc pin_access::access_misses {lefs placements skip die} {
    variable platform
    variable height
    set config [read_text [file join $platform config.mk]]
    if {![regexp {MIN_ROUTING_LAYER\s*\?=\s*(\S+)} $config match bottom]
        || ![regexp {MAX_ROUTING_LAYER\s*\?=\s*(\S+)} $config match top]} {
        error "no routing layers in the platform's config.mk"
    }
    set work [temporary run]
    file mkdir $work

    # netlist and placement
    set netlist [list "module top;"]
    set places {}
    foreach placement $placements {
        lassign $placement name cell pins orient x y
        set connections {}
        foreach pin $pins {
            if {"$name/$pin" ni $skip} {
                lappend netlist "    wire ${name}_$pin;"
                lappend connections ".$pin\(${name}_$pin\)"
            }
        }
        lappend netlist "    $cell $name ([join $connections {, }]);"
        lappend places [format "place %s %s %.3f %.3f" $name $orient [expr {$x / 1000.0}] [expr {$y / 1000.0}]]
    }
    lappend netlist "endmodule"
    write_text [file join $work top.v] [join $netlist \n]\n

    # Location is the lower left of the placed outline in every orientation,
    # so an MX instance of row r is placed at r * 3.78 um, not at its top.
    set die [format "0 0 %.3f %.3f" {*}[lmap length $die {expr {$length / 1000.0}}]]
    set commands [list \
        "read_lef [file join $platform lef sg13g2_tech.lef]" \
        "read_lef [file join $platform lef sg13g2_stdcell.lef]"]
    foreach lef $lefs {
        lappend commands "read_lef $lef"
    }
    lappend commands \
        "read_verilog [file join $work top.v]" \
        "link_design top" \
        "initialize_floorplan -die_area {$die} -core_area {$die} -site CoreSite" \
        "source [file join $platform make_tracks.tcl]" \
        "set_routing_layers -signal $bottom-$top" \
        "proc place {name orient x y} {" \
        "    set inst \[\[ord::get_db_block\] findInst \$name\]" \
        "    set x \[ord::microns_to_dbu \$x\]" \
        "    set y \[ord::microns_to_dbu \$y\]" \
        "    \$inst setOrient \$orient" \
        "    \$inst setLocation \$x \$y" \
        "    \$inst setPlacementStatus PLACED" \
        "    set box \[\$inst getBBox\]" \
        "    if {\[\$box xMin\] != \$x || \[\$box yMin\] != \$y || \[\$box getDY\] != $height} {" \
        "        error \"\$name is not in its row\"" \
        "    }" \
        "}" \
        {*}$places

    # One access point is enough to pass, and the default of three only
    # makes the search longer.
    lappend commands \
        "if {\[catch {pin_access -min_access_points 1} message\]} {" \
        "    puts \"pin access stopped: \$message\"" \
        "}" \
        "puts \"pin access finished\""
    write_text [file join $work access.tcl] [join $commands \n]\n

    set status [catch {exec openroad -no_init -threads [exec nproc] -exit [file join $work access.tcl] \
                           </dev/null 2>@1} log]
    file delete -force $work
    if {$status || ![string match "*pin access finished*" $log]} {
        error "pin access did not run: [string range $log end-400 end]"
    }

    # Every instance must be a class of its own, or a miss would name only
    # the first of its class.
    if {![regexp {Number of unique instances = (\d+)} $log match unique] || $unique != [llength $placements]} {
        error "placements share a unique instance or were not counted"
    }

    # DRT-0073 is an error that ends the search on its instance, and the
    # tech LEF's LEF58_ENCLOSURE rules give DRT-0349. Anything else fails.
    set misses {}
    foreach line [split $log \n] {
        if {[regexp {DRT-0073\] No access point for ([^/ ]+)/(\S+?)( \(\S+\))?\.$} $line match name pin]} {
            lappend misses [list $name $pin]
        } elseif {[regexp {\[ERROR |(WARNING|ERROR) DRT-} $line] && ![string match "*WARNING DRT-0349*" $line]} {
            error "unparsed router message: $line"
        }
    }
    if {[regexp {pin access stopped: ([^\n]*)} $log match message] && ($message ne "DRT-0073" || ![llength $misses])} {
        error "pin access stopped: $message"
    }
    return $misses
}

# ----------------------------------------------------------------------------
# Placement array
# ----------------------------------------------------------------------------

# every spot {orient k r} of the full array
proc pin_access::full_array {} {
    variable orients
    variable offsets
    variable rows
    set spots {}
    foreach orient $orients {
        for {set k 0} {$k < $offsets} {incr k} {
            for {set r 0} {$r < $rows} {incr r} {
                lappend spots [list $orient $k $r]
            }
        }
    }
    return $spots
}

# Places every cell at each spot {orient k r}: x offset k against the
# 0.42 um tracks (origin x = X0 + k * 0.48 um, X0 a multiple of 3.36 um)
# and row r against the 0.48 um tracks (origin y = r * 3.78 um). Runs
# again on the instances with a miss, their missed pins left out, until no
# new miss shows. Returns per cell the pins, the placements and the misses
# as {pin orient k r}.
proc pin_access::pins_without_access {lefs spots} {
    variable site
    variable period
    variable height
    set columns [dict create]
    set top 0
    foreach spot $spots {
        lassign $spot orient k r
        dict lappend columns [list $orient $k] $r
        set top [expr {max($top, $r + 1)}]
    }

    set placements {}
    set where [dict create]
    set result [dict create]
    set base 0
    foreach lef $lefs {
        lassign [lef_macro $lef] cell width pins
        dict set result $cell [dict create pins [llength $pins] placements [llength $spots] missing {}]
        dict for {column rows} $columns {
            lassign $column orient k
            set x [expr {$base + $k * $site}]
            foreach r $rows {
                set name ${cell}_k${k}_r${r}_$orient
                lappend placements [list $name $cell $pins $orient $x [expr {$r * $height}]]
                dict set where $name [list $cell $orient $k $r]
            }
            set base [expr {($x + $width + 2 * $period - 1) / $period * $period}]
        }
    }

    set die [list $base [expr {$top * $height}]]
    set skip {}
    while {[llength $placements]} {
        set again {}
        foreach miss [access_misses $lefs $placements $skip $die] {
            lassign $miss name pin
            if {![dict exists $where $name] || "$name/$pin" in $skip} {
                error "unexpected miss $name/$pin"
            }
            lappend skip $name/$pin
            lappend again $name
            lassign [dict get $where $name] cell orient k r
            set missing [dict get $result $cell missing]
            dict set result $cell missing [lappend missing [list $pin $orient $k $r]]
        }

        # again with the pins still connected
        set next {}
        foreach placement $placements {
            lassign $placement name cell pins
            set connected 0
            foreach pin $pins {
                incr connected [expr {"$name/$pin" ni $skip}]
            }
            if {$name in $again && $connected} {
                lappend next $placement
            }
        }
        set placements $next
    }
    return $result
}

# ----------------------------------------------------------------------------
# Report and its inputs hash
# ----------------------------------------------------------------------------

# One SHA-256 over the LEF views, the platform files, this script and the
# OpenROAD version.
proc pin_access::inputs_hash {lefs} {
    variable platform
    variable script
    set files {}
    foreach lef [lsort $lefs] {
        lappend files lef $lef
    }
    foreach name {lef/sg13g2_tech.lef lef/sg13g2_stdcell.lef make_tracks.tcl config.mk} {
        lappend files platform [file join $platform $name]
    }
    lappend files script $script
    set manifest ""
    foreach {kind path} $files {
        if {![file readable $path]} {
            error "$path missing"
        }
        append manifest "$kind [file tail $path] [lindex [exec sha256sum $path] 0]\n"
    }
    append manifest "openroad [string trim [exec openroad -version]]\n"
    return [lindex [exec sha256sum << $manifest] 0]
}

proc pin_access::report_text {hash result} {
    set lines [list \
        "# generated by make pin-access (tclsh tcl/pin_access.tcl), do not edit" \
        "hash $hash" \
        [format "# %-15s %5s %11s %7s" cell pins placements misses]]
    dict for {cell entry} $result {
        lappend lines [format "cell %-13s %5d %11d %7d" $cell [dict get $entry pins] \
                           [dict get $entry placements] [llength [dict get $entry missing]]]
    }
    dict for {cell entry} $result {
        foreach miss [lsort -dictionary [dict get $entry missing]] {
            lappend lines "miss $cell [join $miss]"
        }
    }
    return [join $lines \n]\n
}

# hash, cells {cell {pins placements misses}} and missing {cell pin orient k r}
proc pin_access::read_report {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {![string match "# generated by make pin-access *" [lindex $lines 0]]} {
        error "no generator line"
    }
    set report [dict create cells {} missing {}]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^hash ([0-9a-f]{64})$} $line match hash] && ![dict exists $report hash]} {
            dict set report hash $hash
        } elseif {[regexp {^cell (\S+) +(\d+) +(\d+) +(\d+)$} $line match cell pins placements misses]
                  && ![dict exists $report cells $cell]} {
            dict set report cells $cell [list $pins $placements $misses]
        } elseif {[regexp {^miss (\S+) (\S+) (R0|MY|MX|R180) (\d+) (\d+)$} $line match cell pin orient k r]
                  && [dict exists $report cells $cell]} {
            dict lappend report missing [list $cell $pin $orient $k $r]
        } elseif {![string match "# *" $line]} {
            error "unparsed line: $line"
        }
    }
    if {![dict exists $report hash]} {
        error "no hash"
    }
    dict for {cell entry} [dict get $report cells] {
        set listed [llength [lsearch -all -index 0 [dict get $report missing] $cell]]
        if {$listed != [lindex $entry 2]} {
            error "$cell counts [lindex $entry 2] misses and lists $listed"
        }
    }
    return $report
}

# why the report does not stand for the views, or "" when it does
proc pin_access::report_problem {path lefs} {
    if {![file exists $path]} {
        return "[file tail $path] missing"
    }
    if {[catch {read_report $path} report]} {
        return $report
    }
    set full [llength [full_array]]
    set cells [dict get $report cells]
    foreach lef $lefs {
        set cell [lindex [lef_macro $lef] 0]
        if {![dict exists $cells $cell]} {
            return "$cell missing"
        }
        lassign [dict get $cells $cell] pins placements misses
        if {$placements != $full} {
            return "$cell at $placements placements, not $full"
        }
        if {$misses} {
            return "$cell has $misses misses"
        }
        dict unset cells $cell
    }
    if {[dict size $cells]} {
        return "[lindex [dict keys $cells] 0] has no view"
    }
    if {[dict get $report hash] ne [inputs_hash $lefs]} {
        return "hash differs from its inputs"
    }
    return ""
}

# ----------------------------------------------------------------------------
# Full array
# ----------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq $pin_access::script} {
    set lefs [lsort [glob -nocomplain -directory [file join $pin_access::root views lef] arc_*.lef]]
    if {![llength $lefs]} {
        puts stderr "error: no views/lef/arc_*.lef"
        exit 1
    }
    set start [clock seconds]
    set hash [pin_access::inputs_hash $lefs]
    set result [pin_access::pins_without_access $lefs [pin_access::full_array]]

    # a view redrawn during the run has no report
    if {[pin_access::inputs_hash $lefs] ne $hash} {
        puts stderr "error: an input changed during the run, run make pin-access again"
        exit 1
    }
    set text [pin_access::report_text $hash $result]
    file mkdir [file dirname $pin_access::report]
    pin_access::write_text $pin_access::report.tmp $text
    file rename -force $pin_access::report.tmp $pin_access::report
    puts -nonewline $text
    puts "pin access: [expr {[clock seconds] - $start}] s"

    set misses 0
    dict for {cell entry} $result {
        incr misses [llength [dict get $entry missing]]
    }
    if {$misses} {
        puts stderr "error: $misses pins without an access point, see runs/pin_access.txt"
        exit 1
    }
}

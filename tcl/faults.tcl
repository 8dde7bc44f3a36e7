# ----------------------------------------------------------------------------
# faults.tcl   sign-off fault patches from the current layouts
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require arithcells

set usage  "usage: tclsh tcl/faults.tcl \[-root DIR\] \[-to DIR\]"
set root   [arithcells::root]
set target ""

while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -- $word {
        -root {
            if {[llength $argv] == 0} {
                arithcells::fail $usage
            }
            set argv [lassign $argv root]
        }
        -to {
            if {[llength $argv] == 0} {
                arithcells::fail $usage
            }
            set argv [lassign $argv target]
        }
        default { arithcells::fail $usage }
    }
}
if {$target eq ""} {
    set target [file join $root tests faults]
}

set mx2i_layout cells/arc_mx2i_1/arc_mx2i_1.mag
set xnx2_layout cells/arc_xnx2_1/arc_xnx2_1.mag

# ----------------------------------------------------------------------------
# Reading a saved cell
# ----------------------------------------------------------------------------

# Reads a flat .mag and checks every line against the forms Magic saves.
# Returns a dict of its lines, its labels (one dict each) and its rects
# (layer, line index and corners of each).
proc read_layout {root relative} {
    set path [file join $root $relative]
    if {![file isfile $path]} {
        arithcells::fail "$relative: no such layout under $root"
    }
    if {[catch {open $path rb} fd]} {
        arithcells::fail "$relative: $fd"
    }
    set text [read $fd]
    close $fd

    set lines [split $text \n]
    if {[lindex $lines 0] ne "magic"} {
        arithcells::fail "$relative: not a Magic layout (first line is not magic)"
    }
    if {[lindex $lines end] ne "" || [lindex $lines end-1] ne "<< end >>"} {
        arithcells::fail "$relative: garbled, does not end with << end >>"
    }
    set lines [lrange $lines 0 end-1]

    set number   {-?[0-9]+}
    set section  ""
    set seen     {}
    set labels   {}
    set rects    {}
    set previous ""
    set index    0
    foreach line $lines {
        set bad 0
        if {[regexp {^<< ([a-z0-9_]+) >>$} $line -> name]} {
            if {$name in $seen} {
                set bad 1
            }
            lappend seen $name
            set section $name
        } elseif {$section eq ""} {
            set bad [expr {$index > 0 && ![regexp {^(tech|magscale|timestamp) \S} $line]}]
        } elseif {$section eq "labels"} {
            set form "^rlabel (\\S+) (s )?($number) ($number) ($number) ($number) ($number) (\\S+)\$"
            if {[regexp $form $line -> layer sticky x1 y1 x2 y2 position name]} {
                lappend labels [dict create layer $layer sticky $sticky x1 $x1 y1 $y1 \
                                    x2 $x2 y2 $y2 position $position kind rlabel \
                                    line $index port 0 name $name]
            } elseif {[regexp {^flabel (\S+) .* (\S+)$} $line -> layer name]} {
                lappend labels [dict create layer $layer kind flabel line $index \
                                    port 0 name $name]
            } elseif {[regexp {^port [0-9]+ } $line] && $previous eq "label"} {
                lset labels end [dict replace [lindex $labels end] port 1]
            } else {
                set bad 1
            }
        } elseif {$section eq "properties"} {
            set bad [expr {![string match "string *" $line]}]
        } elseif {$section eq "end"} {
            set bad 1
        } elseif {[regexp "^rect ($number) ($number) ($number) ($number)\$" \
                       $line -> x1 y1 x2 y2] && $x1 < $x2 && $y1 < $y2} {
            lappend rects [list $section $index $x1 $y1 $x2 $y2]
        } else {
            set bad 1
        }
        if {$bad} {
            arithcells::fail "$relative line [expr {$index + 1}]:\
                garbled ([string range $line 0 39])"
        }
        set previous [expr {[regexp {^[rf]label } $line] ? "label" : ""}]
        incr index
    }
    if {"labels" ni $seen} {
        arithcells::fail "$relative: no labels section"
    }
    return [dict create lines $lines labels $labels rects $rects]
}

# every label of one name
proc labels_named {layout name} {
    return [lmap label [dict get $layout labels] {
        if {[dict get $label name] ne $name} continue
        set label
    }]
}

# "xi has 2 labels (metal1, metal2 port)" for a message
proc label_count {name labels} {
    set words {}
    foreach label $labels {
        set word [dict get $label layer]
        if {[dict get $label port]} {
            append word " port"
        }
        if {[dict get $label kind] ne "rlabel"} {
            append word " [dict get $label kind]"
        }
        lappend words $word
    }
    switch -- [llength $words] {
        0       { return "$name has no label" }
        1       { return "$name has 1 label ([lindex $words 0])" }
        default { return "$name has [llength $words] labels ([join $words {, }])" }
    }
}

# ----------------------------------------------------------------------------
# Changes
# ----------------------------------------------------------------------------

# The Metal1 port labels of S and A0 trade coordinates. Port lines stay
# where they are, so each name keeps its own port number and class.
proc swap_select {layout relative} {
    set lines [dict get $layout lines]
    foreach name {S A0} {
        set found [labels_named $layout $name]
        set label [lindex $found 0]
        if {[llength $found] != 1 || [dict get $label kind] ne "rlabel"
            || [dict get $label layer] ne "metal1" || ![dict get $label port]} {
            arithcells::fail "$relative: [label_count $name $found],\
                where exactly one Metal1 port label is expected"
        }
        set chosen($name) $label
    }
    foreach {name other} {S A0 A0 S} {
        set label $chosen($name)
        set place $chosen($other)
        lset lines [dict get $label line] [format "rlabel metal1 %s%d %d %d %d %d %s" \
            [dict get $label sticky] [dict get $place x1] [dict get $place y1] \
            [dict get $place x2] [dict get $place y2] [dict get $label position] $name]
    }
    return $lines
}

# Removes every Metal1 rect that holds the centre of the label xi, edges
# included. Coordinates are doubled so that a centre on the half grid
# stays an integer.
proc cut_inner {layout relative} {
    set found [labels_named $layout xi]
    set label [lindex $found 0]
    if {[llength $found] != 1 || [dict get $label kind] ne "rlabel"
        || [dict get $label layer] ne "metal1" || [dict get $label port]} {
        arithcells::fail "$relative: [label_count xi $found], where exactly\
            one Metal1 label that is not a port is expected"
    }
    set x [expr {[dict get $label x1] + [dict get $label x2]}]
    set y [expr {[dict get $label y1] + [dict get $label y2]}]

    set under {}
    foreach rect [dict get $layout rects] {
        lassign $rect layer index x1 y1 x2 y2
        if {$layer eq "metal1" && 2 * $x1 <= $x && $x <= 2 * $x2
            && 2 * $y1 <= $y && $y <= 2 * $y2} {
            lappend under $index
        }
    }
    if {[llength $under] == 0} {
        arithcells::fail [format "%s: no Metal1 rect under the label xi at\
            (%g, %g) in file units" $relative [expr {$x / 2.0}] [expr {$y / 2.0}]]
    }

    set lines [dict get $layout lines]
    foreach index [lsort -integer -decreasing $under] {
        set lines [lreplace $lines $index $index]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Patches
# ----------------------------------------------------------------------------

# Unified diff of the changed lines against the saved file, paths as
# patch -p1 takes them from the project root, after the header lines.
proc make_patch {root relative lines header} {
    set changed [file tempfile changed_path]
    puts -nonewline $changed [join $lines \n]\n
    close $changed
    set output [file tempfile output_path]
    close $output
    set status [catch {exec diff -u --label a/$relative --label b/$relative \
                           [file join $root $relative] $changed_path >$output_path} \
                    message options]
    set fd [open $output_path]
    set diff [read $fd]
    close $fd
    file delete $changed_path $output_path

    set code [dict get $options -errorcode]
    if {$status == 0} {
        arithcells::fail "$relative: the change left the layout as it was"
    }
    if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
        arithcells::fail "diff of $relative failed: [lindex [split $message \n] 0]"
    }
    return "[string trimright $header \n]\n$diff"
}

set mx2i [read_layout $root $mx2i_layout]
set xnx2 [read_layout $root $xnx2_layout]

set patches [dict create]
dict set patches mx2i_select_swap.patch [make_patch $root $mx2i_layout \
    [swap_select $mx2i $mx2i_layout] \
"Deliberate test bug, planted in a copy of the project by the sign-off's fault
check and never applied to the product. The Metal1 port labels of S and A0 in
arc_mx2i_1 trade places, each name keeping its own port line, so pin S names
the net of A0 and pin A0 the select net. The extracted ports then differ
from the schematic, so lvs must fail.
tcl/faults.tcl wrote this patch from $mx2i_layout.
Run it again after a redraw."]

dict set patches xnx2_inner_cut.patch [make_patch $root $xnx2_layout \
    [cut_inner $xnx2 $xnx2_layout] \
"Deliberate test bug, planted in a copy of the project by the sign-off's fault
check and never applied to the product. It removes every Metal1 rect under
the label xi of arc_xnx2_1, which the drawing places on the wire from the
pass devices of the inner node x (net xi) to the gate of the pull-up it
drives. That gate is parted from the pass devices, so lvs must fail.
tcl/faults.tcl wrote this patch from $xnx2_layout.
Run it again after a redraw."]

# ----------------------------------------------------------------------------
# Output, once both patches are made
# ----------------------------------------------------------------------------

if {[catch {file mkdir $target} message]} {
    arithcells::fail $message
}
dict for {name text} $patches {
    if {[catch {open [file join $target $name] w} fd]} {
        arithcells::fail $fd
    }
    puts -nonewline $fd $text
    close $fd
    puts "wrote [file join $target $name]"
}

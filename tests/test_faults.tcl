# ----------------------------------------------------------------------------
# test_faults.tcl   fault patches and their generator
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
set tclsh     [info nameofexecutable]
set generator [file join $root tcl faults.tcl]
set cases     [file join $root tests cases faults]
set patches   {mx2i_select_swap.patch xnx2_inner_cut.patch}
set mx2i      cells/arc_mx2i_1/arc_mx2i_1.mag
set xnx2      cells/arc_xnx2_1/arc_xnx2_1.mag

proc scratch_folder {} {
    set base [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                  arithcells-faults-[pid]-[clock clicks]]
    file mkdir $base
    return $base
}

# a bare root holding the two layouts, "" leaves one out
proc case_root {mx2i_case xnx2_case} {
    set base [scratch_folder]
    foreach case [list $mx2i_case $xnx2_case] relative [list $::mx2i $::xnx2] {
        if {$case eq ""} continue
        file mkdir [file join $base [file dirname $relative]]
        file copy [file join $::cases $case] [file join $base $relative]
    }
    return $base
}

proc metal1_rects {path} {
    set count 0
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set inside [expr {$section eq "metal1"}]
        } elseif {$inside && [string match "rect *" $line]} {
            incr count
        }
    }
    return $count
}

# coordinates of the Metal1 label NAME, and the line after it
proc label_place {path name} {
    set lines [split [read_text $path] \n]
    set index [lsearch -regexp $lines "^rlabel metal1 .* $name\$"]
    if {$index < 0} {
        return {}
    }
    return [list [lrange [lindex $lines $index] 2 5] [lindex $lines $index+1]]
}

# status of patch -p1 in FOLDER, dry run first; a clean apply has no
# offset and no fuzz
proc apply_patch {folder patch} {
    lassign [run patch -p1 --dry-run -d $folder -i $patch] status stdout stderr
    if {$status != 0 || [regexp {offset|fuzz} $stdout]} {
        return dry-run
    }
    lassign [run patch -p1 -d $folder -i $patch] status stdout stderr
    if {$status != 0} {
        return apply
    }
    return ok
}

# ----------------------------------------------------------------------------
# The committed patches are what the generator writes now
# ----------------------------------------------------------------------------

set fresh [scratch_folder]
lassign [run $tclsh $generator -to $fresh] status stdout stderr
check {$status == 0} "generator runs on the committed layouts"
if {$status != 0} {
    puts "        [string trim $stderr]"
}
foreach name $patches {
    set written [file join $fresh $name]
    check {[file exists $written] && [read_text $written] eq
           [read_text [file join $root tests faults $name]]} \
        "$name equals the generator's output"
}
file delete -force $fresh

# ----------------------------------------------------------------------------
# They apply cleanly to a project copy
# ----------------------------------------------------------------------------

set copy [project_copy]
foreach name $patches {
    check {[apply_patch $copy [file join $root tests faults $name]] eq "ok"} \
        "$name applies cleanly to a project copy"
}
set before [metal1_rects [file join $root $xnx2]]
set after  [metal1_rects [file join $copy $xnx2]]
check {$after < $before} "the inner cut leaves fewer Metal1 rects ($after of $before)"
set s  [label_place [file join $root $mx2i] S]
set a0 [label_place [file join $root $mx2i] A0]
check {[llength $s] == 2 && [llength $a0] == 2
       && [lindex [label_place [file join $copy $mx2i] S] 0] eq [lindex $a0 0]
       && [lindex [label_place [file join $copy $mx2i] A0] 0] eq [lindex $s 0]} \
    "the select swap trades the S and A0 labels"
file delete -force $copy

# ----------------------------------------------------------------------------
# Cases: both changes on small layouts
# ----------------------------------------------------------------------------

set base [case_root mx2i_good.mag xnx2_good.mag]
lassign [run $tclsh $generator -root $base -to [file join $base out]] status stdout stderr
check {$status == 0} "generator runs on the good cases"
foreach name $patches relative [list $mx2i $xnx2] {
    set patch [file join $base out $name]
    set text [expr {[file exists $patch] ? [read_text $patch] : ""}]
    check {[string match "Deliberate test bug*" $text]} "$name opens as a deliberate test bug"
    check {[string match "*\ntcl/faults.tcl wrote this patch from $relative.\n*" $text]} \
        "$name names its generator and layout"
    check {[apply_patch $base $patch] eq "ok"} "$name applies cleanly to the case"
}
set s  [label_place [file join $base $mx2i] S]
set a0 [label_place [file join $base $mx2i] A0]
check {[lindex $s 0] eq {750 266 850 310} && [lindex $s 1] eq "port 5 nsew signal input"} \
    "S takes the place of A0 and keeps its own port"
check {[lindex $a0 0] eq {110 368 166 416} && [lindex $a0 1] eq "port 3 nsew signal input"} \
    "A0 takes the place of S and keeps its own port"
check {[metal1_rects [file join $base $xnx2]] == 8
       && ![string match "*rect 534 404 704 436\n*" [read_text [file join $base $xnx2]]]} \
    "the cut removes the one rect under xi"
file delete -force $base

# label centre on the edge between two rects takes both
set base [case_root mx2i_good.mag xnx2_edge.mag]
lassign [run $tclsh $generator -root $base -to [file join $base out]] status stdout stderr
set patch [file join $base out xnx2_inner_cut.patch]
check {$status == 0 && [apply_patch $base $patch] eq "ok"
       && [metal1_rects [file join $base $xnx2]] == 7} \
    "a label on a shared edge removes both rects"
file delete -force $base

# ----------------------------------------------------------------------------
# Cases the generator refuses
# ----------------------------------------------------------------------------

foreach {mx2i_case xnx2_case word title} {
    ""                  xnx2_good.mag          arc_mx2i_1.mag  "missing arc_mx2i_1.mag"
    mx2i_good.mag       ""                     arc_xnx2_1.mag  "missing arc_xnx2_1.mag"
    mx2i_good.mag       xnx2_no_xi.mag         xi              "no label xi"
    mx2i_good.mag       xnx2_two_xi.mag        xi              "two labels xi"
    mx2i_good.mag       xnx2_xi_port.mag       xi              "xi a port"
    mx2i_good.mag       xnx2_beside.mag        "no Metal1"     "xi 5 nm beside its wire"
    mx2i_good.mag       xnx2_garbled_rect.mag  "line 9"        "a rect with three numbers"
    mx2i_no_s.mag       xnx2_good.mag          "S has"        "S missing"
    mx2i_s_metal2.mag   xnx2_good.mag          metal2          "S also on Metal2"
    mx2i_cut_short.mag  xnx2_good.mag          "<< end >>"     "a layout cut short"
} {
    set base [case_root $mx2i_case $xnx2_case]
    set out [file join $base out]
    lassign [run $tclsh $generator -root $base -to $out] status stdout stderr
    check {$status != 0 && [line_count $stderr] == 1 && [string match *$word* $stderr]
           && ![file exists $out]} "$title fails with one line and writes nothing"
    file delete -force $base
}

finish

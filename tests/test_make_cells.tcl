# ----------------------------------------------------------------------------
# test_make_cells.tcl   make cells on broken layouts leaves views alone
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A calling make's jobserver flags would reach the copy's make.
proc make_in {copy args} {
    return [run env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $copy {*}$args]
}

# lines of stderr that start with "error:"
proc error_lines {text} {
    return [lsearch -all -inline [split $text \n] "error: *"]
}

set copy  [project_copy magic]
set views [file join $copy views]
set cell  arc_xor2_1
set mag   [file join $copy cells $cell $cell.mag]
set lef   [file join $copy build lef $cell.lef]
set good  [read_text $mag]

# ----------------------------------------------------------------------------
# Every drawn cell builds, without sign-off
# ----------------------------------------------------------------------------

set cells {}
foreach path [lsort [glob -nocomplain [file join $copy cells * *.mag]]] {
    lappend cells [file rootname [file tail $path]]
}
check {[llength $cells] >= 4} "layouts found"

set targets {}
foreach name $cells {
    lappend targets build/gds/$name.gds build/lef/$name.lef
}
lassign [make_in $copy {*}$targets] status stdout stderr
check {$status == 0} "every layout builds its GDS and LEF"
foreach name $cells {
    set path [file join $copy build lef $name.lef]
    set text [expr {[file exists $path] ? [read_text $path] : ""}]
    check {[regexp -line "^MACRO $name\$" $text] && [regexp -line {^\s*PIN } $text]} \
        "$name.lef has its macro and pins"
    check {[file size [file join $copy build gds $name.gds]] > 0} "$name.gds is written"
}

# ----------------------------------------------------------------------------
# The GDS carries port labels alone
# ----------------------------------------------------------------------------

# text strings of a GDS stream (STRING records, type 0x19)
proc gds_texts {path} {
    set fd [open $path rb]
    set data [read $fd]
    close $fd
    set texts {}
    set at 0
    while {$at + 4 <= [string length $data]} {
        binary scan $data @${at}Sucu length type
        if {$length < 4} {
            error "$path: record of length $length at $at"
        }
        if {$type == 0x19} {
            lappend texts [string trimright [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]] \x00]
        }
        incr at $length
    }
    return [lsort -unique $texts]
}

# names of the labels with and without a port line after them
proc mag_labels {path} {
    set ports {}
    set nets {}
    set lines [split [read_text $path] \n]
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^rlabel .* (\S+)$} $line -> name]} {
            if {[string match "port *" $next]} {
                lappend ports $name
            } else {
                lappend nets $name
            }
        }
    }
    return [list [lsort -unique $ports] [lsort -unique $nets]]
}

lassign [mag_labels [file join $copy cells arc_xnx2_1 arc_xnx2_1.mag]] ports nets
check {"xi" in $nets} "arc_xnx2_1.mag labels its inner node xi without a port"
foreach name $cells {
    lassign [mag_labels [file join $copy cells $name $name.mag]] ports nets
    set texts [gds_texts [file join $copy build gds $name.gds]]
    check {$texts eq $ports} "$name.gds holds the port labels alone ($texts)"
}

# ----------------------------------------------------------------------------
# Broken layouts stop make cells before views/
# ----------------------------------------------------------------------------

set lines [split [string trimright $good \n] \n]
set broken [dict create \
    "half of its lines"       [join [lrange $lines 0 [expr {[llength $lines] / 2 - 1}]] \n]\n \
    "all but its end line"    [join [lrange $lines 0 end-1] \n]\n \
    "an unknown layer"        [regsub {<< pmos >>} $good {<< nolayer >>}]]

dict for {fault text} $broken {
    check {$text ne $good} "$cell.mag with $fault differs from the good one"
    write_text $mag $text
    set before [snapshot $views]
    lassign [make_in $copy cells] status stdout stderr
    set errors [error_lines $stderr]
    check {$status != 0} "make cells on $cell.mag with $fault exits non-zero"
    check {[llength $errors] == 1
           && [string match "error: cells/$cell/$cell.mag: *" [lindex $errors 0]]} \
        "make cells on $cell.mag with $fault prints one error line naming the file"
    check {![regexp -line {^cp .*views/lef} $stdout]} \
        "make cells on $cell.mag with $fault stops before the copy into views/lef"
    check {[snapshot $views] eq $before} \
        "make cells on $cell.mag with $fault leaves views unchanged"
    check {![file exists $lef]} "make cells on $cell.mag with $fault leaves no LEF in build"
}

# a second run must not take a view left by the first for up to date
write_text $mag [dict get $broken "half of its lines"]
set before [snapshot $views]
make_in $copy cells
lassign [make_in $copy cells] status stdout stderr
check {$status != 0 && [snapshot $views] eq $before} \
    "make cells run twice on a cut layout still fails and leaves views unchanged"
write_text $mag $good

# ----------------------------------------------------------------------------
# Missing sources stop make cells before magic
# ----------------------------------------------------------------------------

foreach {source what} {
    cells/arc_mx2i_1/arc_mx2i_1.mag "a layout"
    magic/build.tcl                 "magic/build.tcl"
} {
    set path [file join $copy $source]
    set saved [read_text $path]
    file delete $path
    set before [snapshot $views]
    lassign [make_in $copy cells] status stdout stderr
    check {$status != 0} "make cells without $what exits non-zero"
    check {[error_lines $stderr] eq [list "error: $source missing"]} \
        "make cells without $what prints one error line naming the file"
    check {[snapshot $views] eq $before} "make cells without $what leaves views unchanged"
    write_text $path $saved
}

file delete -force $copy
finish

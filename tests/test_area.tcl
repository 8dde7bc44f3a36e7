# ----------------------------------------------------------------------------
# test_area.tcl   compressor area by cell boundary against its limit
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Stands in for the specification row cmp42_area, whose sign-off item
# measures the bounding box of every drawn layer (see signoff/pending).
# The limit is the kit's equivalent by cell boundary, so the compressor is
# held to it by its own boundary, the SIZE of its LEF.

proc limit {} {
    set fd [open [file join $::root signoff arithcells.limits.toml]]
    set text [read $fd]
    close $fd
    if {![regexp {name\s*=\s*"cmp42_area"[^\[]*max\s*=\s*([0-9.]+)} $text -> value]} {
        error "no cmp42_area row with a max in the limits"
    }
    return $value
}

proc lef_area {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "[file tail $path] has no SIZE"
    }
    return [expr {$width * $height}]
}

set max [limit]
check {$max == 94.35} "the locked limit is read: $max um2"

set area [lef_area [file join $root views lef arc_cmp42_1.lef]]
puts [format "arc_cmp42_1 boundary area %.3f um2, limit %.2f um2" $area $max]
check {$area <= $max} "arc_cmp42_1 is no larger than the kit's equivalent"

# a cell just past the limit, a missing and a garbled LEF
set cases [file join $root tests cases area]
check {[lef_area [file join $cases just_over.lef]] > $max} "a cell 0.01 um2 over the limit fails it"
check {[catch {lef_area [file join $cases missing.lef]}]} "a missing LEF fails"
check {[catch {lef_area [file join $cases garbled.lef]}]} "a LEF with no SIZE fails"

finish

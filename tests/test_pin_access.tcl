# ----------------------------------------------------------------------------
# test_pin_access.tcl   router access points on every cell pin
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl pin_access.tcl]
set start [clock milliseconds]
set cases [file join $root tests cases pin_access]

# CPU seconds of this process and the children it waited for
proc cpu_seconds {} {
    set stat [read_text /proc/self/stat]
    lassign [lrange [string range $stat [string last ")" $stat]+2 end] 11 14] user system children_user children_system
    return [expr {($user + $system + $children_user + $children_system) / double([exec getconf CLK_TCK])}]
}

proc missed_pins {result cell} {
    return [lsort -unique [lmap miss [dict get $result $cell missing] {lindex $miss 0}]]
}

# ----------------------------------------------------------------------------
# Live sample, row 0 at offset 0
# ----------------------------------------------------------------------------

set lefs [lsort [glob -nocomplain -directory [file join $root views lef] arc_*.lef]]
check {[llength $lefs] > 0} "committed LEF views found: [llength $lefs]"

set result [pin_access::pins_without_access $lefs {{R0 0 0} {MX 0 0}}]
dict for {cell entry} $result {
    check {[dict get $entry placements] == 2 && [llength [dict get $entry missing]] == 0} \
        "$cell: every pin has an access point at R0 and MX"
}

# ----------------------------------------------------------------------------
# Known cases, one placement each
# ----------------------------------------------------------------------------

# arc_mx2i_1 as written before S held its select wire (commit 089ec85)
set old [file join $cases arc_mx2i_1.lef]
set result [pin_access::pins_without_access [list $old] {{R0 0 0}}]
check {[missed_pins $result arc_mx2i_1] eq {S}} "a pin under the cell's own Metal2 is reported"

# the same view with Metal2 over A0 and A1 too
set blocked [pin_access::temporary blocked.lef]
write_text $blocked [string map [list "  OBS\n" "  OBS\n      LAYER Metal2 ;\n        RECT 3.500 1.100 4.500 1.800 ;\n"] \
                         [read_text $old]]
set result [pin_access::pins_without_access [list $blocked] {{R0 0 0}}]
file delete $blocked
check {[missed_pins $result arc_mx2i_1] eq {A0 A1 S} && [llength [dict get $result arc_mx2i_1 missing]] == 3} \
    "every missed pin of an instance is reported, not only its first"

# arc_cmp42_1 at commit 3046725, whose C has no access point at R0 k 0
set result [pin_access::pins_without_access [list [file join $root tests cases arc_cmp42_1_3046725.lef]] {{R0 0 0}}]
check {[missed_pins $result arc_cmp42_1] eq {C}} "a pin reachable at some offsets only is reported"

# a missing LEF and one without pins
check {[catch {pin_access::pins_without_access [list [file join $cases none.lef]] {{R0 0 0}}}]} \
    "a missing LEF fails"
check {[catch {pin_access::pins_without_access [list [file join $cases no_pins.lef]] {{R0 0 0}}} message]
       && [string match "*no signal pin*" $message]} "a LEF without pins fails"

# ----------------------------------------------------------------------------
# Report checks, on a copy of views/lef
# ----------------------------------------------------------------------------

set copy [pin_access::temporary lef]
file mkdir $copy
foreach lef $lefs {
    file copy $lef $copy
}
set copies [lsort [glob -directory $copy arc_*.lef]]
set clean [dict create]
foreach lef $copies {
    lassign [pin_access::lef_macro $lef] cell width pins
    dict set clean $cell [dict create pins [llength $pins] placements [llength [pin_access::full_array]] missing {}]
}
set good [pin_access::report_text [pin_access::inputs_hash $copies] $clean]
set report [pin_access::temporary report.txt]

proc problem {text} {
    write_text $::report $text
    return [pin_access::report_problem $::report $::copies]
}

check {[problem $good] eq ""} "a report written from the views matches them"
check {[problem "$good# note\n"] eq ""} "a comment line is no change"

set first [file join $copy arc_xor2_1.lef]
set text [read_text $first]
write_text $first [string map {"END LIBRARY" "END LIBRARz"} $text]
check {[problem $good] eq "hash differs from its inputs"} "one changed LEF byte is a stale report"
write_text $first $text

file delete $report
check {[pin_access::report_problem $report $copies] eq "[file tail $report] missing"} "a missing report fails"
check {[problem [join [lrange [split $good \n] 1 end] \n]] eq "no generator line"} "a report without its generator line fails"
check {[string match "unparsed line:*" [problem "${good}cells 4\n"]]} "an unparsed line fails"
check {[string match "unparsed line:*" [problem "$good[lindex [split $good \n] 1]\n"]]} "a second hash line fails"
check {[problem [regsub -line {^hash .*\n} $good ""]] eq "no hash"} "a report without a hash fails"
check {[problem [regsub -line {^cell arc_xor2_1 .*\n} $good ""]] eq "arc_xor2_1 missing"} "a missing cell fails"
foreach count {223 225} {
    check {[problem [regsub {(cell arc_xor2_1 +\d+ +)224 } $good "\\1$count "]] eq "arc_xor2_1 at $count placements, not 224"} \
        "a placement count of $count fails"
}
check {[problem "${good}cell arc_none_1 1 224 0\n"] eq "arc_none_1 has no view"} "a cell without a view fails"
check {[string match "*counts 0 misses and lists 1" [problem "${good}miss arc_xor2_1 A R0 0 0\n"]]} \
    "a miss line the count leaves out fails"
dict set clean arc_xor2_1 missing {{A R0 0 0}}
check {[problem [pin_access::report_text [pin_access::inputs_hash $copies] $clean]] eq "arc_xor2_1 has 1 misses"} \
    "a listed miss fails"
file delete -force $copy $report

puts [format "pin access test: %.1f s elapsed, %.1f s CPU" \
          [expr {([clock milliseconds] - $start) / 1000.0}] [cpu_seconds]]
finish

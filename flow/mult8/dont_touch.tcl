# ----------------------------------------------------------------------------
# dont_touch.tcl   holds the multiplier tree as generated
# ----------------------------------------------------------------------------

# supply pins first
# global_connect skips dont_touch instances, so the tree is tied to VDD and
# VSS here, before it is frozen.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# tree instances and their signal nets
# The resizer then neither sizes a tree cell nor buffers a tree net.
set block   [ord::get_db_block]
set touched {}
set count   0
foreach inst [$block getInsts] {
    if {![string match {tree.*} [$inst getName]]} {
        continue
    }
    $inst setDoNotTouch 1
    incr count
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net ne "NULL" && [$net getSigType] eq "SIGNAL"} {
            dict set touched [$net getName] $net
        }
    }
}
if {$count == 0} {
    error "dont_touch.tcl: no instance under tree. in [$block getName]"
}
dict for {name net} $touched {
    $net setDoNotTouch 1
}
puts "dont_touch: $count tree instances, [dict size $touched] nets"

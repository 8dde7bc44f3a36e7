# ----------------------------------------------------------------------------
# dont_touch.tcl   holds the multiplier tree as generated
# ----------------------------------------------------------------------------

# supply pins first
# global_connect skips dont_touch instances, so the tree is tied to VDD and
# VSS here, before it is frozen.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# tree instances and the nets between them
# The resizer then neither sizes a tree cell nor buffers a net inside the
# tree. Nets that also reach the shell (operands, product) stay free, since
# a swap or buffer on the shell side must be able to touch them.
set block [ord::get_db_block]
set count 0
foreach inst [$block getInsts] {
    if {[string match {tree.*} [$inst getName]]} {
        $inst setDoNotTouch 1
        incr count
    }
}
if {$count == 0} {
    error "dont_touch.tcl: no instance under tree. in [$block getName]"
}

set nets 0
foreach net [$block getNets] {
    if {[$net getSigType] ne "SIGNAL" || [llength [$net getBTerms]] > 0} {
        continue
    }
    set inside 1
    foreach iterm [$net getITerms] {
        if {![[$iterm getInst] isDoNotTouch]} {
            set inside 0
            break
        }
    }
    if {$inside} {
        $net setDoNotTouch 1
        incr nets
    }
}
puts "dont_touch: $count tree instances, $nets nets inside the tree"

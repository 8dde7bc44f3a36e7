# ----------------------------------------------------------------------------
# test_hash.tcl   corner inputs hash and the committed corner files
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
set tclsh [info nameofexecutable]
set script [file join $root tests cases char hash.tcl]
set cells {arc_xor2_1 arc_xnx2_1}

# ----------------------------------------------------------------------------
# A copy of the project, of the kit's model files and of ngspice
# ----------------------------------------------------------------------------

set copy [project_copy]
file mkdir [file join $copy build extracted]
foreach cell $cells {
    file copy [file join $root build extracted $cell.spice] [file join $copy build extracted]
}
set kit [file join $copy kit ihp-sg13g2 libs.tech ngspice]
file mkdir [file join $kit models] [file join $kit osdi]
set real [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
foreach name {cornerMOSlv.lib sg13g2_moslv_mod.lib sg13g2_moslv_parm.lib} {
    file copy [file join $real models $name] [file join $kit models]
}
foreach path [glob [file join $real osdi *.osdi]] {
    file copy $path [file join $kit osdi]
}
set bin [file join $copy bin]
file mkdir $bin
proc fake_ngspice {version} {
    set fd [open [file join $::bin ngspice] w]
    puts $fd "#!/bin/sh\necho '******'\necho '** ngspice-$version : Circuit level simulation program'"
    close $fd
    file attributes [file join $::bin ngspice] -permissions 0755
}
fake_ngspice 45
set env(PDK_ROOT) [file join $copy kit]
set env(PATH) "$bin:$env(PATH)"

proc hash {{corner ff}} {
    lassign [run $::tclsh $::script $::copy $corner {*}$::cells] status stdout stderr
    if {$status} {
        return "failed: $stderr"
    }
    return [string trim $stdout]
}

proc append_line {path line} {
    set fd [open $path a]
    puts $fd $line
    close $fd
}

set base [hash]
check {[regexp {^[0-9a-f]{64}$} $base]} "a hash of 64 hex digits"
check {[hash] eq $base} "the same inputs give the same hash"

# ----------------------------------------------------------------------------
# Each kind of input moves it
# ----------------------------------------------------------------------------

set netlist [file join $copy build extracted arc_xor2_1.spice]
append_line $netlist "* a comment line"
check {[hash] eq $base} "a comment line in a netlist leaves it"
append_line $netlist "Cw99 A VSS 1e-18"
check {[hash] ne $base} "a netlist line moves it"
set base [hash]

append_line [file join $copy tcl wave.tcl] "# edited"
check {[hash] ne $base} "a characteriser source moves it"
set base [hash]

append_line [file join $copy cells cells.tcl] "# edited"
check {[hash] ne $base} "the function table moves it"
set base [hash]

check {[hash sf] ne [hash fs]} "the corner's settings move it"

append_line [file join $kit models sg13g2_moslv_parm.lib] "* edited"
check {[hash] ne $base} "a model file moves it"
set base [hash]

fake_ngspice 46
check {[hash] ne $base} "the ngspice version moves it"

# a missing netlist is no hash
file delete $netlist
check {[string match failed:* [hash]]} "a missing netlist fails"

file delete -force $copy
finish

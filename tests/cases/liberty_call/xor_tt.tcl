# ----------------------------------------------------------------------------
# xor_tt.tcl   made-up job results of arc_xor2_1 at tt
# ----------------------------------------------------------------------------
#
# Made-up values in the form of the five results that make lib leaves
# for arc_xor2_1 at tt, so that char-lib runs on them without ngspice. At
# grid point (i, j) a delay is its base + step * i + 0.01 * j, a slew its
# base + 0.1 * i + 0.01 * j and an energy its base + 0.001 * i + 0.0002 * j.
# The pin charge is the same at every point. The X rise delays of A_B1
# and B_A1 start above those of A_B0 and B_A0 and grow more slowly, so the
# largest state of each non_unate cell_rise table changes after the first
# slew.

# per edge of the input: delay base, delay step, slew base, energy (pJ),
# charge drawn from the input (pC)
set xor_jobs {
    A_B0 {pin A state {B 0} rise {0.0712 0.10 0.0301 0.00692 0.0036}
                            fall {0.0911 0.10 0.0278 0.00845 0.0034}}
    A_B1 {pin A state {B 1} rise {0.0876 0.08 0.0219 0.00823 0.0038}
                            fall {0.0803 0.08 0.0368 0.00664 0.0033}}
    B_A0 {pin B state {A 0} rise {0.0748 0.10 0.0313 0.00701 0.0031}
                            fall {0.0957 0.10 0.0297 0.00866 0.0030}}
    B_A1 {pin B state {A 1} rise {0.0902 0.07 0.0231 0.00880 0.0029}
                            fall {0.0833 0.07 0.0391 0.00655 0.0032}}
}

# supply current of each input state, bits in the order A B, A
set xor_currents {00 1.00e-10 01 1.10e-10 10 1.20e-10 11 1.30e-10}

set xor_window 2.0

# X = A ^ B follows the input where the other input is low
proc xor_output_edge {state edge} {
    if {[lindex $state 1] == 0} {
        return $edge
    }
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# one edge of a job at grid point i, j
proc xor_edge {job edge i j} {
    lassign [dict get $::xor_jobs $job $edge] delay step slew energy charge
    set output [dict create \
        delay     [expr {$delay + $step * $i + 0.01 * $j}] \
        slew      [expr {$slew + 0.1 * $i + 0.01 * $j}] \
        direction [xor_output_edge [dict get $::xor_jobs $job state] $edge]]
    return [dict create outputs [dict create X $output] \
        energy [expr {$energy + 0.001 * $i + 0.0002 * $j}] \
        pin_charge $charge settle 0.5 window $::xor_window]
}

# result.tcl of every job under ROOT/build/char/tt/arc_xor2_1
proc write_xor_results {root} {
    set folder [file join $root build char tt arc_xor2_1]
    dict for {job entry} $::xor_jobs {
        set points [dict create]
        for {set i 0} {$i < 5} {incr i} {
            for {set j 0} {$j < 5} {incr j} {
                dict set points $i,$j [dict create \
                    rise [xor_edge $job rise $i $j] fall [xor_edge $job fall $i $j]]
            }
        }
        set result [dict create kind sweep pin [dict get $entry pin] \
            state [dict get $entry state] points $points \
            runs 25 simulated 100.0 cpu 1.5]
        file mkdir [file join $folder $job]
        set fd [open [file join $folder $job result.tcl] w]
        puts $fd $result
        close $fd
    }
    file mkdir [file join $folder leakage]
    set fd [open [file join $folder leakage result.tcl] w]
    puts $fd [dict create kind leakage currents $::xor_currents runs 4 \
                  simulated 0.0 cpu 1.5]
    close $fd
}

# An ngspice that only prints its version, for the inputs hash. Any deck
# fails, so no simulation can start.
proc write_fake_ngspice {folder} {
    file mkdir $folder
    set path [file join $folder ngspice]
    set fd [open $path w]
    puts $fd "#!/bin/sh"
    puts $fd "if \[ \"\$1\" = -v \]; then"
    puts $fd "    echo '** ngspice-45 : Circuit level simulation program'"
    puts $fd "    exit 0"
    puts $fd "fi"
    puts $fd "echo 'stand-in ngspice runs no deck' >&2"
    puts $fd "exit 1"
    close $fd
    file attributes $path -permissions 0755
}

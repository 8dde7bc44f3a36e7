# ----------------------------------------------------------------------------
# spice.tcl   ngspice decks, runs and waveform files
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide arithcells::spice 1.0

namespace eval arithcells::spice {
    # name: process, supply, temperature, Liberty file stem
    variable corners {
        tt {process tt vdd 1.20 temp 25  stem arithcells_typ_1p20V_25C}
        ss {process ss vdd 1.08 temp 125 stem arithcells_slow_1p08V_125C}
        ff {process ff vdd 1.32 temp -40 stem arithcells_fast_1p32V_m40C}
        sf {process sf vdd 1.20 temp 25  stem arithcells_sf_1p20V_25C}
        fs {process fs vdd 1.20 temp 25  stem arithcells_fs_1p20V_25C}
    }
}

# ----------------------------------------------------------------------------
# Corners and kit files
# ----------------------------------------------------------------------------

proc arithcells::spice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

proc arithcells::spice::corner_names {} {
    variable corners
    return [dict keys $corners]
}

proc arithcells::spice::kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $kit]} {
        error "no ngspice set-up in $kit"
    }
    return $kit
}

# The model and device files that a run reads, the corner library first.
# The corner library takes its model cards from sg13g2_moslv_mod.lib,
# which reads sg13g2_moslv_parm.lib.
proc arithcells::spice::model_files {} {
    set kit [kit]
    set files [lmap name {cornerMOSlv.lib sg13g2_moslv_mod.lib sg13g2_moslv_parm.lib} {file join $kit models $name}]
    foreach name {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        lappend files [file join $kit osdi $name]
    }
    foreach path $files {
        if {![file readable $path]} {
            error "kit file $path missing"
        }
    }
    return $files
}

# Deck lines that set the corner. Only the low-voltage MOS models are
# loaded, because the cells hold no other device.
proc arithcells::spice::header {name} {
    set corner [corner $name]
    set lib [lindex [model_files] 0]
    return [join [list \
        ".lib $lib mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".option numdgt=10"] \n]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Runs DECK (text) in FOLDER with one thread. Returns a dict with the log
# and the CPU seconds of ngspice. Fails on a non-zero exit or an error line.
proc arithcells::spice::run {folder deck} {
    file mkdir $folder
    set lines [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue"]
    foreach path [lsearch -all -inline -glob [model_files] *.osdi] {
        lappend lines "osdi '$path'"
    }
    write_file [file join $folder .spiceinit] [join $lines \n]\n
    write_file [file join $folder deck.sp] $deck

    # bash's times gives the CPU time of the ngspice child
    set script {ngspice -b deck.sp >ngspice.log 2>&1; status=$?; times >cpu.txt; exit $status}
    set status [catch {exec bash -c "cd [shell_quote $folder] && $script" </dev/null} message]
    set log [read_file [file join $folder ngspice.log]]
    if {$status} {
        error "ngspice failed in $folder: [first_error $log $message]"
    }
    set bad [first_error $log ""]
    if {$bad ne ""} {
        error "ngspice reported an error in $folder: $bad"
    }
    return [dict create log $log cpu [cpu_seconds [file join $folder cpu.txt]]]
}

# first line of a log that marks a failed run, or the fallback
proc arithcells::spice::first_error {log fallback} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|timestep too small|aborted|singular matrix|could not find|no such command} $line]} {
            return [string trim $line]
        }
    }
    return $fallback
}

proc arithcells::spice::cpu_seconds {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {[llength $lines] != 2} {
        error "cannot read CPU time from $path"
    }
    set total 0.0
    foreach field [lindex $lines 1] {
        if {![regexp {^([0-9]+)m([0-9.]+)s$} $field -> minutes seconds]} {
            error "cannot read CPU time from $path"
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

proc arithcells::spice::shell_quote {text} {
    return "'[string map {' '\\''} $text]'"
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc arithcells::spice::read_file {path} {
    if {![file readable $path]} {
        error "$path missing"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc arithcells::spice::write_file {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# Reads a wrdata file written with wr_singlescale and wr_vecnames. Returns a
# dict from column name to list of values; the first column is time.
proc arithcells::spice::read_waves {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "time"} {
        error "$path: first column is not time"
    }
    set columns [llength $names]
    set data [lrepeat $columns {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $columns} {
            error "$path line $row: [llength $line] values for $columns columns"
        }
        set k 0
        foreach value $line {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$path line $row: '$value' is not a number"
            }
            lset data $k end+1 $value
            incr k
        }
    }
    set result [dict create]
    foreach name $names column $data {
        dict set result $name $column
    }
    return $result
}

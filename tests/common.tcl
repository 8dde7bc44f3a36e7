# ----------------------------------------------------------------------------
# common.tcl   shared helpers for the project's Tcl tests
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set failures 0

proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        puts "not ok  $message"
        incr ::failures
    } else {
        puts "ok      $message"
    }
}

proc finish {} {
    exit [expr {$::failures > 0}]
}

# runs a command, returns {status stdout stderr}
proc run {args} {
    set out [file tempfile outname]
    set err [file tempfile errname]
    close $out
    close $err
    set status [catch {exec {*}$args >$outname 2>$errname </dev/null}]
    set fd [open $outname]; set stdout [read $fd]; close $fd
    set fd [open $errname]; set stderr [read $fd]; close $fd
    file delete $outname $errname
    return [list $status $stdout $stderr]
}

# copy of the project in a temporary folder, with any extra entries named
proc project_copy {{extra {}}} {
    set base [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                  arithcells-test-[pid]-[clock clicks]]
    file mkdir $base
    foreach entry [concat {arith.tcl Makefile tcl cells views} $extra] {
        set source [file join $::root $entry]
        if {[file exists $source]} {
            file copy $source [file join $base $entry]
        }
    }
    return $base
}

# file names and contents under a folder
proc snapshot {folder} {
    set result {}
    if {![file isdirectory $folder]} {
        return $result
    }
    foreach path [lsort [exec find $folder -type f]] {
        set fd [open $path rb]
        dict set result $path [read $fd]
        close $fd
    }
    return $result
}

proc line_count {text} {
    return [llength [split [string trimright $text \n] \n]]
}

# whole files as text
proc read_text {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc write_text {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# first group whose keys hold the given values, or {}
proc find_group {groups args} {
    foreach group $groups {
        set match 1
        foreach {key value} $args {
            if {[dict get $group $key] ne $value} {
                set match 0
            }
        }
        if {$match} {
            return $group
        }
    }
    return {}
}

# make -n GOAL in a copy: {status first-stderr-line other-stderr-lines stdout},
# make's own lines left out of the others
proc make_dry_run {copy goal} {
    lassign [run make -C $copy NPROC=1 -n $goal] status stdout stderr
    set lines [split [string trimright $stderr \n] \n]
    set others [lsearch -all -inline -not -regexp [lrange $lines 1 end] {^(make|Makefile)}]
    return [list $status [lindex $lines 0] $others $stdout]
}

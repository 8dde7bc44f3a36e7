# ----------------------------------------------------------------------------
# run.tcl   runs every project test and counts the results
# ----------------------------------------------------------------------------
#
# tclsh tests/run.tcl
# Runs tests/test_*.tcl with tclsh and tests/test_*.py with $PYTHON_EXE.
# A test exits 0 on pass. Tests named in tests/misses.txt still run and
# print as miss, and do not fail the run. Logs go to build/tests/.

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""
                  ? $env(PYTHON_EXE) : "/opt/eda/bin/python"}]
set logs   [file join $root build tests]
cd $root
file mkdir $logs

# ----------------------------------------------------------------------------
# Listed misses, one file name and a reason per line
# ----------------------------------------------------------------------------

set misses [dict create]
set listing [file join $here misses.txt]
if {[file exists $listing]} {
    set fd [open $listing]
    foreach line [split [read $fd] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $fd
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

set tests [lsort [concat [glob -nocomplain -directory $here test_*.tcl] \
                         [glob -nocomplain -directory $here test_*.py]]]
set passed 0
set failed 0
set missed 0

foreach path $tests {
    set name [file tail $path]
    set log  [file join $logs [file rootname $name].log]
    if {[file extension $name] eq ".py"} {
        set command [list $python $path]
    } else {
        set command [list [info nameofexecutable] $path]
    }
    set start [clock milliseconds]
    set status [catch {exec {*}$command </dev/null >$log 2>@1}]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {[dict exists $misses $name] && $status} {
        incr missed
        puts [format "miss  %-28s %6s s  %s" $name $seconds [dict get $misses $name]]
    } elseif {$status} {
        incr failed
        puts [format "FAIL  %-28s %6s s  see build/tests/%s" $name $seconds [file tail $log]]
    } else {
        incr passed
        puts [format "PASS  %-28s %6s s" $name $seconds]
    }
}

puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

# ----------------------------------------------------------------------------
# test_char_jobs.tcl   characterisation job list and its make include
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root tcl]
package require arithcells::char

set tclsh   [info nameofexecutable]
set cells   {arc_xor2_1 arc_xnx2_1 arc_mx2i_1 arc_cmp42_1}
set corners {tt ss ff sf fs}

# make runs here on its own, outside any make that started the tests
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
              arithcells-jobs-[pid]]
file mkdir $work

# Job names from the cell table alone: a two-input cell has one job for
# each pin and level of the other pin, a wider cell one job a pin, and
# every cell a leakage job.
proc expected_jobs {cell} {
    set inputs [arithcells::cell $cell inputs]
    set names {}
    foreach pin $inputs {
        if {[llength $inputs] == 2} {
            set other [lsearch -inline -not -exact $inputs $pin]
            lappend names ${pin}_${other}0 ${pin}_${other}1
        } else {
            lappend names $pin
        }
    }
    lappend names leakage
    return $names
}

# ----------------------------------------------------------------------------
# The written list, read by make
# ----------------------------------------------------------------------------

lassign [run $tclsh [file join $root arith.tcl] char-jobs {*}$cells] status list stderr
check {$status == 0 && $stderr eq ""} "char-jobs writes the list ($stderr)"
write_text [file join $work jobs.mk] $list
write_text [file join $work test.mk] "CHAR_SOURCES :=\ninclude jobs.mk\n"
file mkdir [file join $work build extracted]
foreach cell $cells {
    write_text [file join $work build extracted $cell.spice] ""
}

set goals {}
foreach corner $corners {
    foreach cell $cells {
        lappend goals build/char/$corner/$cell.lib
    }
}
lassign [run make -n -C $work -f test.mk {*}$goals] status stdout stderr
check {$status == 0 && $stderr eq ""} "make -n reads the list and makes every cell library ($stderr)"

set ran [dict create]
set libraries {}
foreach line [split $stdout \n] {
    if {[regexp {^tclsh arith.tcl char-job (\S+) (\S+) (\S+)$} $line -> corner cell job]} {
        dict incr ran "$corner $cell $job"
    } elseif {[regexp {^tclsh arith.tcl char-lib (\S+) (\S+) (\S+)$} $line -> corner path cell]} {
        lappend libraries "$corner $path $cell"
    }
}
set total 0
foreach corner $corners {
    foreach cell $cells {
        set missing {}
        foreach job [expected_jobs $cell] {
            incr total
            if {![dict exists $ran "$corner $cell $job"] || [dict get $ran "$corner $cell $job"] != 1} {
                lappend missing $job
            }
        }
        check {$missing eq ""} "$corner $cell: every job has a target that make runs once ($missing)"
        check {"$corner build/char/$corner/$cell.lib $cell" in $libraries} \
            "$corner $cell: char-lib after its jobs"
    }
}
check {[dict size $ran] == $total} "no job beyond the expected $total"

# ----------------------------------------------------------------------------
# The check of a written list
# ----------------------------------------------------------------------------

# LIST with the lines that match PATTERN removed
proc without {list pattern} {
    set kept [lsearch -all -inline -not -regexp [split $list \n] $pattern]
    return [join $kept \n]
}

# number of a line added at the end
set next [llength [split $list \n]]
set damaged [list \
    "target line deleted" \
        [without $list {^build/char/tt/arc_xor2_1/A_B0/result.tcl:}] \
        "tt arc_xor2_1 job A_B0 has no target line" \
    "no rules for a cell at one corner" \
        [without $list {^(build/char/ss/arc_xnx2_1/|\t@tclsh arith.tcl char-job ss arc_xnx2_1 )}] \
        "ss arc_xnx2_1 job A_B0 has no target line" \
    "recipe deleted" \
        [without $list "^\t@tclsh arith.tcl char-job ss arc_mx2i_1 S\$"] \
        "ss arc_mx2i_1 job S has no recipe of its own" \
    "recipe of another job" \
        [string map {"char-job tt arc_xor2_1 A_B1" "char-job tt arc_xor2_1 A_B0"} $list] \
        "tt arc_xor2_1 job A_B1 has no recipe of its own" \
    "netlist of another cell" \
        [string map {"ff/arc_cmp42_1/X1/result.tcl: build/extracted/arc_cmp42_1.spice"
                     "ff/arc_cmp42_1/X1/result.tcl: build/extracted/arc_xor2_1.spice"} $list] \
        "ff arc_cmp42_1 job X1 does not depend on build/extracted/arc_cmp42_1.spice" \
    "jobs variable short of a job" \
        [string map {" build/char/fs/arc_xnx2_1/leakage/result.tcl\n" "\n"} $list] \
        "CHAR_JOBS_fs_arc_xnx2_1 does not list exactly the jobs of arc_xnx2_1 at fs" \
    "jobs variable deleted" \
        [without $list {^CHAR_JOBS_sf_arc_xor2_1 }] \
        "sf arc_xor2_1 has no CHAR_JOBS_sf_arc_xor2_1" \
    "cell library rule deleted" \
        [without $list {^build/char/tt/arc_cmp42_1.lib:}] \
        "tt arc_cmp42_1 has no rule for build/char/tt/arc_cmp42_1.lib" \
    "rule given twice" \
        "$list[lindex [split $list \n] 0]\n" \
        "line $next: second rule for build/char/tt/arc_xor2_1/A_B0/result.tcl" \
    "stray line" \
        "${list}garbage\n" \
        "line $next is not part of a rule: garbage" \
    "recipe without a rule" \
        "${list}\techo extra\n" \
        "line $next is not part of a rule: echo extra" \
    "rule that is no job" \
        "${list}build/char/tt/arc_xor2_1/C_A0/result.tcl: x\n" \
        "rule for build/char/tt/arc_xor2_1/C_A0/result.tcl, which is no job" \
    "empty list" \
        "" \
        "tt arc_xor2_1 job A_B0 has no target line" \
]
set status [catch {arithcells::char::check_rules $list $cells} message]
check {$status == 0} "the written list passes its check ($message)"
foreach {label text pattern} $damaged {
    set status [catch {arithcells::char::check_rules $text $cells} message]
    check {$status == 1 && $message eq $pattern} "$label fails the check ($message)"
}

# A job list without the jobs a cell model reads, from a jobs procedure
# that leaves them out
set full [arithcells::char::jobs arc_xor2_1]
rename arithcells::char::jobs arithcells::char::original_jobs
foreach {label drop pattern} {
    "no leakage job"   leakage "arc_xor2_1 has no leakage job"
    "no job for pin B" B       "arc_xor2_1 has no job for input B"
} {
    set kept [lsearch -all -inline -not -exact -index 0 $full $drop]
    set kept [lsearch -all -inline -not -exact -index 1 $kept $drop]
    proc arithcells::char::jobs {cell} [list return $kept]
    set status [catch {arithcells::char::check_rules $list {arc_xor2_1}} message]
    check {$status == 1 && $message eq $pattern} "$label fails the check ($message)"
}
rename arithcells::char::jobs {}
rename arithcells::char::original_jobs arithcells::char::jobs

# ----------------------------------------------------------------------------
# Missing and garbled input of the writer
# ----------------------------------------------------------------------------

proc char_jobs {folder args} {
    return [run $::tclsh [file join $folder arith.tcl] char-jobs {*}$args]
}

proc fails_with {label result message} {
    lassign $result status stdout stderr
    set stderr [string trimright $stderr \n]
    check {$status != 0 && $stdout eq ""} "$label fails and writes no list"
    check {$stderr eq "error: $message"} "$label gives one line ($stderr)"
}

fails_with "no cells" [char_jobs $root] "job list: no cells"
fails_with "unknown cell" [char_jobs $root arc_xor2_1 nocell] "job list: unknown cell nocell"
fails_with "cell given twice" [char_jobs $root arc_xor2_1 arc_xor2_1] "job list: arc_xor2_1 listed twice"

set copy [project_copy]
set table [file join $copy cells cells.tcl]
set original [read_text $table]
file delete $table
fails_with "missing cell table" [char_jobs $copy {*}$cells] "cells/cells.tcl missing"
write_text $table "$original\ncell arc_bad_1 \{\n"
fails_with "garbled cell table" [char_jobs $copy {*}$cells] \
    "cells/cells.tcl: missing close-brace"

# ----------------------------------------------------------------------------
# make with a failing writer
# ----------------------------------------------------------------------------

# The garbled table stays in the copy. Placeholder netlists let make -n
# get past the jobs' prerequisites where a list is read.
file mkdir [file join $copy build extracted]
foreach cell $cells {
    write_text [file join $copy build extracted $cell.spice] ""
}
set jobs_list [file join $copy build char jobs.mk]

proc stops_at_writer {goal} {
    lassign [make_dry_run $::copy $goal] status first others stdout
    check {$status != 0} "make -n $goal stops"
    check {$first eq "error: cells/cells.tcl: missing close-brace"} \
        "make -n $goal stops with the writer's message ($first)"
    check {$others eq "" && ![regexp {char-(job|lib)} $stdout]} \
        "make -n $goal runs no job and no char-lib after it"
    check {![file exists $::jobs_list] && ![file exists $::jobs_list.tmp]} \
        "make -n $goal leaves no job list"
}

stops_at_writer lib
stops_at_writer corners

# a list from an earlier run is not read once the writer fails
write_text $jobs_list $list
file mtime $jobs_list [expr {[file mtime $table] - 60}]
lassign [run make -C $copy NPROC=1 -n lib] status stdout stderr
check {$status != 0 && [string match "error: cells/cells.tcl: missing close-brace*" $stderr]
       && ![regexp {char-(job|lib)} $stdout]} "make -n lib stops over an older list"
file delete $jobs_list

foreach goal {cells clean test verilog block} {
    lassign [run make -C $copy NPROC=1 -n $goal] status stdout stderr
    check {$status == 0 && ![string match "*cells.tcl*" $stderr]} \
        "make -n $goal runs without the writer ($stderr)"
    check {![file exists $jobs_list]} "make -n $goal writes no job list"
}

# the table whole again, make -n lib reads the list
write_text $table $original
lassign [run make -C $copy NPROC=1 -n lib] status stdout stderr
check {$status == 0 && [string match "*tclsh arith.tcl char-job tt arc_xor2_1 A_B0*" $stdout]} \
    "make -n lib runs the jobs once the writer works ($stderr)"
check {[file exists $jobs_list] && [read_text $jobs_list] eq $list} "the list in the copy is the one written here"

file delete -force $copy $work
finish

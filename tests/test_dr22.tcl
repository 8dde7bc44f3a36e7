# ----------------------------------------------------------------------------
# test_dr22.tcl   planted job writer and Liberty call bugs
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests cases liberty_call xor_tt.tcl]
set tclsh [info nameofexecutable]
set cases [file join $root tests cases dr22]
set stem  arithcells_typ_1p20V_25C

foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

# A copy with its tests, and PATCH applied unless it is empty. An offset
# is accepted, fuzz is not, because a fuzzy hunk may land on other code.
proc patched_copy {patch} {
    set copy [project_copy {tests}]
    if {$patch eq ""} {
        return $copy
    }
    set path [file join $::cases $patch]
    lassign [run patch -p1 --dry-run -d $copy -i $path] status stdout stderr
    if {$status != 0 || [regexp -nocase {fuzz|failed|reversed} $stdout]} {
        check 0 "$patch applies to the copy ([string trim $stdout$stderr])"
        file delete -force $copy
        return ""
    }
    lassign [run patch -p1 -d $copy -i $path] status stdout stderr
    check {$status == 0} "$patch applies to the copy"
    return $copy
}

# exit status and failed checks of one of the copy's tests
proc unit_test {copy name} {
    lassign [run $::tclsh [file join $copy tests $name]] status stdout stderr
    return [list $status [regexp -all -line {^not ok} $stdout]]
}

# ----------------------------------------------------------------------------
# Job target line deleted
# ----------------------------------------------------------------------------

set clean [patched_copy ""]
lassign [unit_test $clean test_char_jobs.tcl] status failed
check {$status == 0 && $failed == 0} "test_char_jobs.tcl passes on a plain copy"
file mkdir [file join $clean build extracted]
foreach cell {arc_xor2_1 arc_xnx2_1 arc_mx2i_1 arc_cmp42_1} {
    write_text [file join $clean build extracted $cell.spice] ""
}
lassign [run make -C $clean NPROC=1 -n lib] status stdout stderr
check {$status == 0 && [string match "*tclsh arith.tcl char-job tt arc_xor2_1 A_B0*" $stdout]} \
    "make -n lib lists the jobs on a plain copy ($stderr)"
file delete -force $clean

set copy [patched_copy job_target_deleted.patch]
if {$copy ne ""} {
    lassign [unit_test $copy test_char_jobs.tcl] status failed
    check {$status != 0 && $failed > 0} "test_char_jobs.tcl fails on the deleted target line ($failed checks)"

    lassign [make_dry_run $copy lib] status first others stdout
    check {$status != 0} "make -n lib stops"
    check {$first eq "error: job list: tt arc_xor2_1 job A_B0 has no target line"} \
        "make -n lib stops with the job writer's message ($first)"
    check {$others eq "" && ![regexp {char-(job|lib)} $stdout]} \
        "make -n lib gives no later error and runs no job or char-lib ($others)"
    check {![file exists [file join $copy build char jobs.mk]]} "no job list is left"
    file delete -force $copy
}

# ----------------------------------------------------------------------------
# Liberty writer's arguments swapped
# ----------------------------------------------------------------------------

set clean [patched_copy ""]
lassign [unit_test $clean test_liberty_call.tcl] status failed
check {$status == 0 && $failed == 0} "test_liberty_call.tcl passes on a plain copy"
file delete -force $clean

set copy [patched_copy liberty_arguments_swapped.patch]
if {$copy ne ""} {
    lassign [unit_test $copy test_liberty_call.tcl] status failed
    check {$status != 0 && $failed > 0} "test_liberty_call.tcl fails on the swapped arguments ($failed checks)"

    # char-lib on the fixed results stops in the writer's own check
    file mkdir [file join $copy build extracted]
    file copy [file join $root tests cases char pin_cap.spice] \
        [file join $copy build extracted arc_xor2_1.spice]
    write_xor_results $copy
    write_fake_ngspice [file join $copy bin]
    set env(PATH) "[file join $copy bin]:$env(PATH)"
    set here [pwd]
    cd $copy
    lassign [run $tclsh arith.tcl char-lib tt build/lib/$stem.lib arc_xor2_1] status stdout stderr
    cd $here
    set message [string trimright $stderr \n]
    check {$status != 0 && [line_count $message] == 1
           && [string match "error: $stem.lib: library: *" $message]} \
        "char-lib stops with the Liberty writer's message ($message)"
    check {![file exists [file join $copy build lib $stem.lib]]} "no Liberty is written"
    file delete -force $copy
}

finish

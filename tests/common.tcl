# Shared set-up of every test file: tcltest, the package, constraints, helpers.
package require tcltest 2
namespace import ::tcltest::*
set ::silt_root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::silt_root lib]
package require silt
set ::silt_bin [file join $::silt_root bin silt]
# tests build into their own folder so a grading test never meets a stale run
set ::env(SILT_BUILD) [file join $::silt_root build test]
# Nothing is skipped: a test that needs a tool runs (and fails) without it,
# and each missing tool is one failing test with a one-line reason. The
# constraints stay as labels of what a test needs; they are always on.
proc require_tool {name present why} {
    testConstraint $name 1
    test tool-$name "$name is available ($why)" [list return $present] 1
}
# progress lines (stderr) are tested where they are the subject; elsewhere they would mix with the one-line errors
set ::env(SILT_QUIET) 1
foreach tool {ngspice xschem magic netgen} {
    require_tool $tool [expr {[auto_execok $tool] ne ""}] "$tool on PATH"
}
# a constraint with a '-' in its name would be read as an expression
require_tool xvfb [expr {[auto_execok xvfb-run] ne ""}] "xvfb-run on PATH"
require_tool pdk [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory $::env(PDK_ROOT)/sky130A]}] "sky130A under \$PDK_ROOT"

# silt: run bin/silt; Results: {exit-code stdout stderr}
proc silt {args} {
    set so [file tempfile sof]; set se [file tempfile sef]
    close $so; close $se
    set rc 0
    if {[catch {exec [info nameofexecutable] $::silt_bin {*}$args > $sof 2> $sef} msg opt]} {
        set ec [dict get $opt -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set out [::silt::util::readfile $sof]; set err [::silt::util::readfile $sef]
    file delete $sof $sef
    return [list $rc [string trimright $out] [string trimright $err]]
}

# tmpdir: a fresh private folder for one test.
proc tmpdir {name} {
    set d [file join $::env(SILT_BUILD) tmp $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# verdicts: {row/corner verdict ...} of a grade result.
proc verdicts {g} {
    set out {}
    foreach r [dict get $g rows] { dict set out [dict get $r id]/[dict get $r corner] [dict get $r verdict] }
    return $out
}

# test times: each test's wall time; the unit prints its slowest five before
# its summary (tests/all.tcl prints the unit's whole time: where CI time goes)
rename test ::silt_untimed_test
proc test {name args} {
    set t0 [clock milliseconds]
    try { uplevel 1 [list ::silt_untimed_test $name {*}$args] } finally {
        lappend ::silt_test_times [list $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }
}
rename cleanupTests ::silt_cleanupTests
proc cleanupTests {args} {
    if {[info exists ::silt_test_times]} {
        set slow [lrange [lsort -real -decreasing -index 1 $::silt_test_times] 0 4]
        puts "slowest tests: [join [lmap s $slow {format {%s %.1f s} {*}$s}] {, }]"
    }
    uplevel 1 [list ::silt_cleanupTests {*}$args]
}

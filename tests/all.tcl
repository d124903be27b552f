# Run the test suite and exit non-zero on any failure: tcltest alone does not
# fail the process. Each unit is one tclsh: a tests/*.test file, and
# labs.test once per lab (SILT_LABS=N) plus once for its own unit tests
# (SILT_LABS=unit). Units run side by side (SILT_TEST_PAR, default: half the
# cores, at least 2), each grading with SILT_JOBS = cores / units at once, so
# a 2-core machine runs two units of one ngspice each. A unit's output is
# printed whole when it ends, with its wall time (the stage times CI prints).
# sheet.test runs last: it reuses the reference grades the other units leave.
# Arguments: test files to run (default: all).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} { set files [lmap a $argv {file normalize $a}] }

proc cores {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 2 }
    return $n
}
set ncores [cores]
set par [expr {[info exists ::env(SILT_TEST_PAR)] ? $::env(SILT_TEST_PAR) : max(2, $ncores / 2)}]
set jobs [expr {max(1, $ncores / $par)}]

# units: {name file labs}; labs.test is split by lab (the slow part of the suite)
set units {}
set last {}
foreach f $files {
    set t [file tail $f]
    if {$t eq "labs.test" && ![info exists ::env(SILT_LABS)]} {
        lappend units [list "labs.test unit" $f unit]
        foreach d [lsort [glob -nocomplain -directory [file join $root tests cases] lab*/expect.tcl]] {
            set n [string range [file tail [file dirname $d]] 3 end]
            lappend units [list "labs.test lab $n" $f $n]
        }
    } elseif {$t eq "sheet.test"} {
        lappend last [list $t $f {}]
    } else {
        lappend units [list $t $f {}]
    }
}
# the slowest first (measured on 2 cores, one ngspice a unit: lab 5 ~430 s,
# pvt ~250, lab 7 ~250, spiral ~110, errors ~90, lab 6 ~50, framework ~40)
proc weight {u} {
    set w {{labs.test lab 5} 9 pvt.test 8 {labs.test lab 7} 8 spiral.test 7 errors.test 6 {labs.test lab 6} 5
           framework.test 4 {labs.test lab 2} 3 {labs.test lab 4} 3 {labs.test lab 1} 3 lab3.test 2 {labs.test lab 3} 2}
    expr {[dict exists $w [lindex $u 0]] ? [dict get $w [lindex $u 0]] : 0}
}
set units [lsort -decreasing -command {apply {{a b} { expr {[weight $a] - [weight $b]} }}} $units]

set passed 0; set failed 0; set skipped 0; set broken {}
set logdir [file join $root build test-logs]
file mkdir $logdir
set t00 [clock seconds]
set stages {}

proc start {u} {
    global running jobs logdir
    lassign $u name f labs
    set env [list SILT_JOBS=$jobs]
    if {$labs ne ""} { lappend env SILT_LABS=$labs }
    set log [file join $logdir [string map {" " _} $name].log]
    set chan [open |[list env {*}$env [info nameofexecutable] $f 2>@1] r]
    fconfigure $chan -blocking 0
    set ::out($name) ""
    fileevent $chan readable [list finished $name $chan]
    dict set running $name [dict create chan $chan log $log t0 [clock seconds]]
}
proc finished {name chan} {
    append ::out($name) [read $chan]
    if {![eof $chan]} return
    fileevent $chan readable {}
    set ::done $name
}
proc collect {name} {
    global running passed failed skipped broken stages
    set r [dict get $running $name]
    catch {close [dict get $r chan]}
    dict unset running $name
    set out [string trimright $::out($name)]
    set h [open [dict get $r log] w]; puts $h $out; close $h
    set secs [expr {[clock seconds] - [dict get $r t0]}]
    puts "== $name"
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p; incr failed $fl; incr skipped $s
    } else {
        # a unit that died before its summary counts as one failure
        lappend broken $name
        incr failed
    }
    puts "== $name: $secs s"
    lappend stages [list $name $secs]
    flush stdout
}
proc run_pool {units width} {
    global running
    set running {}
    set pending $units
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $width} {
            start [lindex $pending 0]
            set pending [lrange $pending 1 end]
        }
        vwait ::done
        collect $::done
    }
}
puts "tests: [llength $units] units, $par at once, SILT_JOBS=$jobs each ($ncores cores)"
flush stdout
run_pool $units $par
run_pool $last 1

puts "stage times (s, wall):"
foreach s [lsort -integer -decreasing -index 1 $stages] { puts [format "  %-22s %5d" {*}$s] }
puts "suite: [expr {[clock seconds] - $t00}] s wall"
if {[llength $broken]} { puts "test units without a summary (crashed): [join $broken {, }]" }
# nothing may be skipped: a skipped test counts as a failure
if {$skipped} { puts "$skipped tests skipped: counted as failures" }
incr failed $skipped
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]

# Run every tests/*.test in its own tclsh, add up tcltest's counts, and exit
# non-zero on any failure: tcltest alone does not fail the process.
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap a $argv {file normalize $a}]
}
set passed 0; set failed 0; set skipped 0; set broken {}
foreach f $files {
    set t0 [clock seconds]
    puts "== [file tail $f]"
    flush stdout
    catch {exec [info nameofexecutable] $f 2>@1} out
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p; incr failed $fl; incr skipped $s
    } else {
        # a file that died before its summary counts as one failure
        lappend broken [file tail $f]
        incr failed
    }
    puts "== [file tail $f]: [expr {[clock seconds] - $t0}] s"
}
if {[llength $broken]} { puts "test files without a summary (crashed): [join $broken {, }]" }
# nothing may be skipped: a skipped test counts as a failure
if {$skipped} { puts "$skipped tests skipped: counted as failures" }
incr failed $skipped
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]

# flowrun.tcl: runs a lab's layout flow (lab.tcl: flow {script F proc P})
# for the grader, inside the sandbox (::silt::lab::run_flow): the flow runs
# the student's cell.tcl and params.tcl in Magic, so Magic, netgen, xschem
# and KLayout run here, with the submission read-only, only OUT writable,
# and every process ended with the flow.
#   tclsh flowrun.tcl SCRIPT PROC SRC OUT RESULT
# RESULT gets the flow's dict (dut, measures, log, ...).
lassign $argv script procname src out result
set ::silt_flow_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $::silt_flow_root lib]
package require silt
namespace eval :: [list source $script]
set res [$procname -layout $src -out $out]
set h [open $result w]; puts -nonewline $h $res; close $h
exit 0

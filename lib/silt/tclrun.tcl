# tclrun.tcl: runs a student's Tcl script for the grader, in its own tclsh,
# itself inside the sandbox (::silt::util::tcl_calls). A safe interpreter
# takes away files, programs and sockets; the process limits (CPU time,
# memory, file size) stop what a safe interpreter cannot: one long command
# (a huge bignum power) or a huge allocation, which abort tclsh; here they
# end only this process, and the grader reports it in one line.
#   tclsh tclrun.tcl REQUEST OUT
# REQUEST: a Tcl dict {script FILE procs {P ...} calls {{CMD ARG...} ...} time_s S max_chars N}
# OUT: a Tcl dict {load {0 ""}|{1 MSG} missing P|"" results {{CODE VALUE} ...}}
proc readf {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
lassign $argv reqf outf
set req [readf $reqf]
set max [dict get $req max_chars]
proc clip {code v} {
    # a result the grader would have to print or parse is kept small
    if {[string length $v] > $::max} { return [list 1 "result too large ([string length $v] characters, limit $::max)"] }
    list $code $v
}
set res [dict create load {0 {}} missing {} results {}]
set i [interp create -safe]
interp limit $i time -seconds [expr {[clock seconds] + [dict get $req time_s]}]
if {[catch {interp eval $i [readf [dict get $req script]]} err]} {
    dict set res load [clip 1 [lindex [split $err \n] 0]]
} else {
    foreach p [dict get $req procs] {
        if {[interp eval $i [list info procs $p]] eq ""} { dict set res missing $p; break }
    }
    if {[dict get $res missing] eq ""} {
        foreach c [dict get $req calls] {
            set code [catch {interp eval $i $c} v]
            if {$code} { set v [lindex [split $v \n] 0] }
            dict lappend res results [clip $code $v]
        }
    }
}
set h [open $outf w]; puts -nonewline $h $res; close $h
exit 0

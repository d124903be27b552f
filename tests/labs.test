# Every lab's graded cases (tests/cases/labN/*/ with tests/cases/labN/expect.tcl)
# and every fault (`silt fault N NAME` must exit 0: caught).
# expect.tcl: a dict  case -> {row verdict ...}; a row is a spec id (PASS: passes at
# every corner; FAIL: fails at one corner at least) or id/corner (that corner exactly).
source [file join [file dirname [info script]] common.tcl]

# a case folder is tests/cases/labN/CASE, either a whole submission or a
# case.tcl (the reference with edits, ::silt::lab::case); `starter` may be the lab's own starter
proc case_dir {n case} {
    set d [file join $::silt_root tests cases lab$n $case]
    if {![file isdirectory $d] && $case eq "starter"} { set d [file join $::silt_root labs lab$n starter] }
    return [::silt::lab::case $n $d]
}
proc check_case {n case expect} {
    # a case whose every verdict names its corner is graded at those corners only
    set only {}
    dict for {row want} $expect {
        if {![string match */* $row]} { set only {}; break }
        lappend only [lindex [split $row /] 1]
    }
    set g [::silt::lab::grade $n [case_dir $n $case] case-$case [lsort -unique $only]]
    set v [verdicts $g]
    set wrong {}
    dict for {row want} $expect {
        if {[string match */* $row]} {
            set got [expr {[dict exists $v $row] ? [dict get $v $row] : "absent"}]
        } else {
            set got absent
            dict for {k x} $v {
                if {[lindex [split $k /] 0] ne $row} continue
                if {$got eq "absent"} { set got PASS }
                if {$x eq "FAIL"} { set got FAIL }
            }
        }
        if {$got ne $want} { lappend wrong "$row: $got, expected $want" }
    }
    if {[llength $wrong]} { return "[join $wrong {; }]\n[lindex [::silt::report::grade $g] 0]" }
    return ok
}

foreach ef [lsort [glob -nocomplain -directory [file join $::silt_root tests cases] lab*/expect.tcl]] {
    set n [string range [file tail [file dirname $ef]] 3 end]
    if {[catch {::silt::lab::load $n}]} continue
    # SILT_LABS="2 3" limits a developer's run to some labs; CI runs them all
    if {[info exists ::env(SILT_LABS)] && $n ni $::env(SILT_LABS)} continue
    set expect [::silt::util::read_dict $ef]
    dict for {case e} $expect {
        # the reference is graded whole by lab$n-ref-all below
        if {$case eq "ref"} continue
        test lab$n-$case "lab $n case $case gives the expected verdicts" -constraints {ngspice xschem pdk} -body {
            check_case $n $case $e
        } -result ok
    }
    # every graded row of the lab is shown to FAIL on some broken case
    test lab$n-coverage "every lab $n row FAILs in some case" -body {
        set failing {}
        dict for {case e} $expect { dict for {row want} $e { if {$want eq "FAIL"} { lappend failing [lindex [split $row /] 0] } } }
        set uncovered {}
        foreach r [::silt::spec::for_lab [::silt::spec::load] $n] {
            if {[dict get $r id] ni $failing} { lappend uncovered [dict get $r id] }
        }
        lsort -unique $uncovered
    } -result {}
    # the reference must pass every row of the lab
    test lab$n-ref-all "lab $n reference passes every row at every corner" -constraints {ngspice xschem pdk} -body {
        set r [silt ref $n]
        list [lindex $r 0] [lindex [split [lindex $r 1] \n] end]
    } -match glob -result [list 0 "grade lab $n: * passed, 0 failed"]
    dict for {name f} [dict get [::silt::lab::load $n] faults] {
        test lab$n-fault-$name "silt fault $n $name is caught" -constraints {ngspice xschem pdk} -body {
            set r [silt fault $n $name]
            list [lindex $r 0] [lindex [split [lindex $r 1] \n] end]
        } -match glob -result [list 0 "fault $name caught: *"]
    }
}

cleanupTests

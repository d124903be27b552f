# Every lab's graded cases (tests/cases/labN/*/ with tests/cases/labN/expect.tcl)
# and every fault (`silt fault N NAME` must exit 0: caught).
# expect.tcl: a dict  case -> {row verdict ...}; a row is a spec id (PASS: passes at
# every corner; FAIL: fails at one corner at least) or id/corner (that corner exactly).
source [file join [file dirname [info script]] common.tcl]

# ref_verdicts: grade lab n's reference with bin/silt, as a user does. Results:
# {exit-code verdicts closing-line}, verdicts a dict id/corner -> PASS|FAIL read
# from the printed table (a row line: id corner value unit limit verdict ...).
proc ref_verdicts {n} {
    lassign [silt ref $n] rc out err
    # CI prints each reference's table: value, limit in force, verdict, the brief's figure
    puts "silt ref $n (exit $rc):\n$out"
    set v {}
    foreach line [split $out \n] {
        if {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s.*\s(PASS|FAIL)(\s|$)} $line -> id corner value verdict]} {
            dict set v $id/$corner $verdict
            dict set ::ref_value($n) $id/$corner $value
        }
    }
    return [list $rc $v [lindex [split $out \n] end] $err]
}

# listed_values: the list's lines of lab N at 27 C, 1.2 V whose measured value
# is not the graded value rounded to the digits the line gives (a stale line)
proc listed_values {n {list {}}} {
    if {![llength $list]} { set list [::silt::spec::unmet] }
    set bad {}
    foreach u $list {
        if {[dict get $u lab] != $n || [dict get $u temp_c] ne "27" || [dict get $u vdd_v] ne "1.2"} continue
        set k [dict get $u id]/[dict get $u corner]
        if {![dict exists $::ref_value($n) $k]} continue
        set now [dict get $::ref_value($n) $k]
        set m [lindex [dict get $u measured] 0]
        set digits [expr {[regexp {\.(\d+)} $m -> f] ? [string length $f] : 0}]
        if {![string is double -strict $now] || abs($now - $m) > 0.5001 * 10.0 ** -$digits} {
            lappend bad "$k listed [dict get $u measured], graded $now"
        }
    }
    return $bad
}

# ref_against_unmet: "ok" or what differs between the reference's grade and
# the lab's rows in spec/unmet.tsv
proc ref_against_unmet {n} {
    lassign [ref_verdicts $n] rc v last err
    if {![dict size $v]} { return "no graded rows from silt ref $n (exit $rc): $err" }
    set listed [::silt::spec::unmet_keys [::silt::spec::unmet] $n]
    set d [::silt::spec::unmet_diff $v $listed]
    set problems {}
    if {[llength [dict get $d unlisted]]} { lappend problems "failing but not in spec/unmet.tsv: [join [dict get $d unlisted] {, }]" }
    if {[llength [dict get $d passing]]} { lappend problems "in spec/unmet.tsv but passing (take them off the list): [join [dict get $d passing] {, }]" }
    # a listed failure must still show as a failed grade: exit non-zero
    set want_rc [expr {[llength $listed] ? 1 : 0}]
    if {$rc != $want_rc} { lappend problems "silt ref $n exited $rc, expected $want_rc ($last)" }
    foreach b [listed_values $n] { lappend problems "stale value in spec/unmet.tsv: $b" }
    if {[llength $problems]} { return [join $problems "; "] }
    return ok
}

# the comparison itself, on a synthetic grade: it must catch an unlisted
# failure, a listed row that passes, and a listed row that was not graded
# the list's own unit tests run once: in a whole run, or in tests/all.tcl's
# unit "labs.test unit" (SILT_LABS=unit), not again in each per-lab unit
if {![info exists ::env(SILT_LABS)] || "unit" in $::env(SILT_LABS)} {
test unmet-1.1 "unmet_diff: exact list" {
    ::silt::spec::unmet_diff {a/tt FAIL a/ss PASS b/tt FAIL} {a/tt b/tt}
} {unlisted {} passing {}}
test unmet-1.2 "unmet_diff: a failure not listed, a listed row now passing, a listed row not graded" {
    ::silt::spec::unmet_diff {a/tt FAIL a/ss PASS b/tt FAIL c/ff PASS} {a/ss b/tt d/tt}
} {unlisted a/tt passing {a/ss d/tt}}
test unmet-1.3 "spec/unmet.tsv reads whole: every data line an entry (each a row graded in its lab at its corner)" -body {
    set lines [lsearch -all -inline -not -regexp [split [::silt::util::readfile [file join $::silt_root spec unmet.tsv]] \n] {^(#|$|id\t)}]
    expr {[llength [::silt::spec::unmet]] == [llength $lines]}
} -result 1
test unmet-1.4 "spec/unmet.tsv: an entry naming a row its lab does not grade is refused" -body {
    set f [file join [tmpdir unmet] unmet.tsv]
    ::silt::util::writefile $f "[join $::silt::spec::unmet_columns \t]\ncd_p\t4\ttt\t27\t1.2\tschematic\t300\t270..330\twhy\tfix\n"
    ::silt::spec::unmet $f
} -returnCodes error -result "[file join $::env(SILT_BUILD) tmp unmet unmet.tsv]:2: cd_p is not a row of lab 4 graded at tt"
test unmet-1.5 "the printed list names every entry" {
    set u [::silt::spec::unmet]
    expr {[llength [split [::silt::spec::unmet_text $u] \n]] == [llength $u] + 1}
} 1

# one list for the normal grade, the PVT grid and Monte Carlo: a line's corner,
# temperature and supply say which run it belongs to (lib/silt/spec.tcl)
proc unmet_file {name lines} {
    set f [file join [tmpdir unmet-$name] unmet.tsv]
    ::silt::util::writefile $f "[join $::silt::spec::unmet_columns \t]\n[join [lmap l $lines {join $l \t}] \n]\n"
    return $f
}
test unmet-1.6 "spec/unmet.tsv: PVT and MC lines are keyed as their runs' verdicts; sf/fs by the ss rows, MC states by the tt rows" -body {
    set u [::silt::spec::unmet [unmet_file keys {
        {s11 2 tt 27 1.2 schematic {-9.9 dB} {<= -10} w f}
        {s11 2 tt 125 1.08 schematic {-9.1 dB} {<= -10} w f}
        {s21_ss 2 sf -40 1.32 schematic {9 dB} {>= 10} w f}
        {idd 2 mc 27 1.2 schematic {yield 29/30, worst 3.2 mA (run 17, seed 17)} {<= 3.0} w f}
        {pvt_pass 6 tt -40/27/125 1.08/1.2/1.32 schematic {0 of 9 points} {>= 9} w f}
        {mc_yield 6 tt_mm 27 1.2 schematic {26.7 %} {>= 100} w f}
    }]]
    list [::silt::spec::unmet_keys $u 2] [::silt::spec::unmet_keys $u 2 pvt] [::silt::spec::unmet_keys $u 2 mc] \
        [::silt::spec::unmet_keys $u 6] [::silt::spec::unmet_keys $u 6 pvt] [::silt::spec::unmet_keys $u 6 mc]
} -result {s11/tt {s11/tt/125/1.08 s11/tt/27/1.2 s21_ss/sf/-40/1.32} idd/mc {mc_yield/tt_mm pvt_pass/tt} {} {}}
test unmet-1.7 "spec/unmet.tsv refuses a line no run grades: a row at a corner that does not judge it, a point off the grid" -body {
    set r {}
    foreach l {
        {s21_tt 2 sf 27 1.2 schematic {9 dB} {>= 12} w f}
        {s11 2 tt 85 1.2 schematic {-9 dB} {<= -10} w f}
        {mc_yield 6 mc 125 1.2 schematic {20 %} {>= 100} w f}
    } {
        catch {::silt::spec::unmet [unmet_file off [list $l]]} e
        lappend r [lindex [split $e :] end]
    }
    set r
} -result {{ s21_tt is not a row of lab 2 graded at sf} { s11 is not a row of lab 2 graded at tt 85 C 1.2 V} { mc_yield is not a row of lab 6 graded at mc 125 C 1.2 V}}
test unmet-1.8 "spec/unmet.tsv refuses a line whose why or fix is empty (as printed by --unmet) and a point listed twice" -body {
    set r {}
    foreach ls {
        {{s11 2 tt 125 1.08 schematic {-9.1 dB} {<= -10} {} {}}}
        {{s11 2 tt 125 1.08 schematic {-9.1 dB} {<= -10} {the match} {}}}
        {{s11 2 tt 125 1.08 schematic {-9.1 dB} {<= -10} w f} {s11 2 tt 125 1.08 schematic {-9.2 dB} {<= -10} w f}}
    } {
        catch {::silt::spec::unmet [unmet_file empty $ls]} e
        lappend r [lindex [split $e :] end]
    }
    set r
} -result {{ empty why (the designer writes why and fix)} { empty fix (the designer writes why and fix)} {s11/tt/125/1.08 listed twice}}
test unmet-1.9 "a listed value that is not the graded one (rounded as written) is named; one that is passes" -body {
    set f [unmet_file values {
        {pad_v_nd 5 tt 27 1.2 extracted {6.608 V} {<= 5.0} w f}
        {pad_v_nd 5 ss 27 1.2 extracted {6.747 V} {<= 5.0} w f}
        {nf_esd 5 ff 27 1.2 extracted {3.606 dB} {<= 3.5} w f}
    }]
    set ::ref_value(5) {pad_v_nd/tt 6.60843 pad_v_nd/ss 6.9 nf_esd/ff 3.60651}
    listed_values 5 [::silt::spec::unmet $f]
} -cleanup { unset -nocomplain ::ref_value(5) } -result {{pad_v_nd/ss listed 6.747 V, graded 6.9} {nf_esd/ff listed 3.606 dB, graded 3.60651}}
}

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
    # and on the benches whose rows it judges (::silt::lab::benches_for)
    set g [::silt::lab::grade $n [case_dir $n $case] case-$case [lsort -unique $only] {} \
        [::silt::lab::benches_for [::silt::lab::load $n] [dict keys $expect]]]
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
        test lab$n-$case "lab $n case $case gives the expected verdicts" -body {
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
    # the reference fails exactly the rows listed for its lab in spec/unmet.tsv
    # (row and corner), no more and no fewer, printing FAIL and exiting non-zero
    # when the list is not empty, each line with the value graded (rounded as
    # the line gives it): one graded run (silt ref) for all assertions
    test lab$n-ref-unmet "lab $n reference fails exactly its rows in spec/unmet.tsv" -body {
        ref_against_unmet $n
    } -result ok
    dict for {name f} [dict get [::silt::lab::load $n] faults] {
        test lab$n-fault-$name "silt fault $n $name is caught" -body {
            set r [silt fault $n $name]
            # CI prints what each planted fault made the grader say
            puts "silt fault $n $name (exit [lindex $r 0]): [lindex [split [lindex $r 1] \n] end]"
            list [lindex $r 0] [lindex [split [lindex $r 1] \n] end]
        } -match glob -result [list 0 "fault $name caught: *"]
    }
}

cleanupTests

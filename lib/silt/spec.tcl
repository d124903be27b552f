# spec: the specification table (spec/spec.tsv) as a list of row dicts.
namespace eval ::silt::spec {
    variable columns {id quantity unit bound brief limit reason measure corners}
}

# read_tsv: a tab-separated data file with # comments and a header line that
# must equal COLUMNS. Results: a flat list {line-number dict ...} of the data
# lines, each dict keyed by the columns.
proc ::silt::spec::read_tsv {file columns} {
    set out {}
    set header 0
    set n 0
    foreach line [split [::silt::util::readfile $file] \n] {
        incr n
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set cells [split $line \t]
        if {!$header} {
            if {$cells ne $columns} { ::silt::util::fail "$file:$n: header must be: [join $columns { }]" }
            set header 1
            continue
        }
        if {[llength $cells] != [llength $columns]} {
            ::silt::util::fail "$file:$n: [llength $cells] columns, expected [llength $columns]"
        }
        set d {}
        foreach c $columns v $cells { dict set d $c $v }
        lappend out $n $d
    }
    if {!$header} { ::silt::util::fail "$file: no header line" }
    return $out
}

# load: read and check the table. Arguments: ?file?. Results: list of dicts.
proc ::silt::spec::load {{file {}}} {
    variable columns
    if {$file eq ""} { set file [file join $::silt::root spec spec.tsv] }
    if {![file readable $file]} { ::silt::util::fail "cannot read the specification table $file" }
    set rows {}
    foreach {n row} [read_tsv $file $columns] {
        check_row $row "$file:$n"
        dict set row lo [lindex [bounds $row] 0]
        dict set row hi [lindex [bounds $row] 1]
        lappend rows $row
    }
    return $rows
}

proc ::silt::spec::check_row {row where} {
    dict with row {}
    if {$unit eq "" || $limit eq "" || $quantity eq ""} { ::silt::util::fail "$where: empty unit, limit or quantity" }
    if {$bound ni {max min band}} { ::silt::util::fail "$where: bound must be max, min or band" }
    if {$bound eq "band"} {
        if {![regexp {^(-?[0-9.eE+-]+)\.\.(-?[0-9.eE+-]+)$} $limit]} { ::silt::util::fail "$where: band limit must be lo..hi" }
    } elseif {![string is double -strict $limit]} { ::silt::util::fail "$where: limit $limit is not a number" }
    foreach m $measure {
        if {![regexp {^[0-9]+:[a-z0-9_]+:[a-z0-9_]+$} $m]} { ::silt::util::fail "$where: measure '$m' is not lab:bench:measure" }
    }
}

# bounds: {lo hi} with "" for an open side.
proc ::silt::spec::bounds {row} {
    set l [dict get $row limit]
    switch -- [dict get $row bound] {
        max  { return [list {} $l] }
        min  { return [list $l {}] }
        band { return [split [string map {.. |} $l] |] }
    }
}

# for_lab: rows graded in lab n, each with bench and measure of that lab added.
proc ::silt::spec::for_lab {rows lab} {
    set out {}
    foreach r $rows {
        foreach m [dict get $r measure] {
            lassign [split $m :] l bench meas
            if {$l == $lab} {
                dict set r bench $bench
                dict set r meas $meas
                lappend out $r
            }
        }
    }
    return $out
}

# judge: PASS or FAIL of a value against a row; a missing or nan value FAILs.
proc ::silt::spec::judge {row value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} { return FAIL }
    set lo [dict get $row lo]; set hi [dict get $row hi]
    if {$lo ne "" && $value < $lo} { return FAIL }
    if {$hi ne "" && $value > $hi} { return FAIL }
    return PASS
}

# limit_text: "<= 3.0", ">= 12", "2.565..2.835".
proc ::silt::spec::limit_text {row} {
    switch -- [dict get $row bound] {
        max  { return "<= [dict get $row limit]" }
        min  { return ">= [dict get $row limit]" }
        band { return [dict get $row limit] }
    }
}


# ---- the list of figures not yet met (spec/unmet.tsv) ---------------------
# A reference that fails a row fails it honestly (FAIL, non-zero exit); the
# row and its point go into spec/unmet.tsv with the measured value, why, and
# what would fix it. The test suite holds each reference to exactly that list.
# One list for the three kinds of run; a line belongs to each run that grades
# its point, keyed as that run's verdicts are:
#  grade  `silt ref N`: corner one of the row's graded corners, at 27 C and
#         1.2 V, or a figure that spans the grid itself (temp_c, vdd_v written
#         as lists a/b/c: lab 6's pvt_pass). Key id/corner.
#  pvt    `silt ref N --pvt`: corner tt ss ff sf fs (sf, fs judged by the ss
#         rows, ::silt::pvt::applies), one temperature of -40 27 125 and one
#         supply of 1.08 1.2 1.32. Key id/corner/temp/vdd.
#  mc     `silt ref N --mc RUNS`: corner mc or tt_mm (the MC state, judged by
#         the tt rows) at 27 C 1.2 V, for a row not graded at that state by
#         the normal grade. One line per row and state: the statistic is the
#         yield, listed when any run fails; measured reads "yield K/N, worst
#         V (run r)". Key id/state.
# A nominal line (tt, 27 C, 1.2 V) belongs to both grade and pvt.
namespace eval ::silt::spec {
    variable unmet_columns {id lab corner temp_c vdd_v view measured limit why fix}
}

# unmet_runs: the runs a line of spec/unmet.tsv belongs to. Arguments: the
# line's dict, specrows. Results: dict kind -> key (empty: no run grades it).
proc ::silt::spec::unmet_runs {u specrows} {
    dict with u {}
    set row {}
    foreach r [for_lab $specrows $lab] { if {[dict get $r id] eq $id} { set row $r } }
    if {$row eq ""} { return {} }
    set out {}
    set grid [expr {[string match */* $temp_c] || [string match */* $vdd_v]}]
    set nominal [expr {$temp_c eq "27" && $vdd_v eq "1.2"}]
    set graded [expr {$corner in [dict get $row corners]}]
    if {$graded && ($nominal || $grid)} { dict set out grade $id/$corner }
    if {!$grid && $corner in $::silt::pvt::corners && $temp_c in $::silt::pvt::temps && $vdd_v in $::silt::pvt::vdds \
            && [::silt::pvt::applies $row $corner]} {
        dict set out pvt $id/$corner/$temp_c/$vdd_v
    }
    if {$nominal && !$graded && $corner in {mc tt_mm} && [::silt::pvt::applies $row $corner]} { dict set out mc $id/$corner }
    return $out
}

# unmet: read and check spec/unmet.tsv. Arguments: ?file? ?specrows?.
# Results: list of dicts (columns above, and runs: see unmet_runs); every
# line must belong to a run of its lab, have a why and a fix, and no key may
# repeat.
proc ::silt::spec::unmet {{file {}} {specrows {}}} {
    variable unmet_columns
    if {$file eq ""} { set file [file join $::silt::root spec unmet.tsv] }
    if {![file readable $file]} { ::silt::util::fail "cannot read the list of figures not yet met $file" }
    if {![llength $specrows]} { set specrows [load] }
    set out {}
    set seen {}
    foreach {n u} [read_tsv $file $unmet_columns] {
        # why and fix are the designer's: a line printed by --unmet has them empty
        foreach c $unmet_columns {
            if {[string trim [dict get $u $c]] eq ""} { ::silt::util::fail "$file:$n: empty $c[expr {$c in {why fix} ? " (the designer writes why and fix)" : ""}]" }
        }
        set runs [unmet_runs $u $specrows]
        if {![dict size $runs]} {
            ::silt::util::fail "$file:$n: [dict get $u id] is not a row of lab [dict get $u lab] graded at [dict get $u corner][expr {[dict get $u temp_c] ne "27" || [dict get $u vdd_v] ne "1.2" ? " [dict get $u temp_c] C [dict get $u vdd_v] V" : ""}]"
        }
        set key [dict get $u lab]:[dict get $u id]/[dict get $u corner]/[dict get $u temp_c]/[dict get $u vdd_v]
        if {$key in $seen} { ::silt::util::fail "$file:$n: $key listed twice" }
        lappend seen $key
        dict set u runs $runs
        lappend out $u
    }
    return $out
}

# unmet_keys: the keys listed for lab n in one kind of run (grade, pvt, mc;
# see above). Arguments: unmet list, n, ?kind?.
proc ::silt::spec::unmet_keys {list n {kind grade}} {
    set out {}
    foreach u $list {
        if {[dict get $u lab] == $n && [dict exists $u runs $kind]} { lappend out [dict get $u runs $kind] }
    }
    return [lsort $out]
}

# unmet_diff: compare the rows a grade failed with the rows listed.
# Arguments: verdicts (dict key -> PASS|FAIL), listed (keys).
# Results: dict {unlisted {failed, not in the list} passing {listed, now PASS
# or not graded: must leave the list}}; both empty when the list is exact.
proc ::silt::spec::unmet_diff {verdicts listed} {
    set unlisted {}
    set passing {}
    dict for {k v} $verdicts {
        if {$v ne "PASS" && $k ni $listed} { lappend unlisted $k }
    }
    foreach k $listed {
        if {![dict exists $verdicts $k] || [dict get $verdicts $k] eq "PASS"} { lappend passing $k }
    }
    return [dict create unlisted [lsort $unlisted] passing [lsort $passing]]
}

# unmet_text: the list as printed by CI, one line per row.
proc ::silt::spec::unmet_text {{list {}}} {
    if {![llength $list]} { set list [unmet] }
    set lines [list "figures not yet met (spec/unmet.tsv): [llength $list]"]
    foreach u [lsort -command {apply {{a b} {
        set c [expr {[dict get $a lab] - [dict get $b lab]}]
        if {$c} { return $c }
        string compare [dict get $a id]/[dict get $a corner]/[dict get $a temp_c]/[dict get $a vdd_v] \
            [dict get $b id]/[dict get $b corner]/[dict get $b temp_c]/[dict get $b vdd_v]
    }}} $list] {
        dict with u {
            lappend lines [format "  lab %s %-14s %-5s %4s C %5s V %-9s %10s (limit %s): %s" \
                $lab $id $corner $temp_c $vdd_v $view $measured $limit $why]
        }
    }
    return [join $lines \n]
}

# spec: the specification table (spec/spec.tsv) as a list of row dicts.
namespace eval ::silt::spec {
    variable columns {id quantity unit bound brief limit reason measure corners}
}

# load: read and check the table. Arguments: ?file?. Results: list of dicts.
proc ::silt::spec::load {{file {}}} {
    variable columns
    if {$file eq ""} { set file [file join $::silt::root spec spec.tsv] }
    if {![file readable $file]} { ::silt::util::fail "cannot read the specification table $file" }
    set rows {}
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
        set row {}
        foreach c $columns v $cells { dict set row $c $v }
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

# revised: 1 if the row's limit was set or revised at milestone 1 against a brief figure
# (then the grader shows the brief's words beside the limit in force).
proc ::silt::spec::revised {row} {
    expr {[dict get $row reason] ne "-" && [dict get $row brief] ne "-"}
}

# ---- the list of figures not yet met (spec/unmet.tsv) ---------------------
# A reference that fails a row fails it honestly (FAIL, non-zero exit); the
# row and corner go into spec/unmet.tsv with the measured value, why, and what
# would fix it. The test suite holds each reference to exactly that list.
namespace eval ::silt::spec {
    variable unmet_columns {id lab corner temp_c vdd_v view measured limit why fix}
}

# unmet: read and check spec/unmet.tsv. Arguments: ?file? ?specrows?.
# Results: list of dicts (columns above); every id must be a spec row graded
# in that lab at that corner, and no id/lab/corner may repeat.
proc ::silt::spec::unmet {{file {}} {specrows {}}} {
    variable unmet_columns
    if {$file eq ""} { set file [file join $::silt::root spec unmet.tsv] }
    if {![file readable $file]} { ::silt::util::fail "cannot read the list of figures not yet met $file" }
    if {![llength $specrows]} { set specrows [load] }
    set out {}
    set seen {}
    set header 0
    set n 0
    foreach line [split [::silt::util::readfile $file] \n] {
        incr n
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set cells [split $line \t]
        if {!$header} {
            if {$cells ne $unmet_columns} { ::silt::util::fail "$file:$n: header must be: [join $unmet_columns { }]" }
            set header 1
            continue
        }
        if {[llength $cells] != [llength $unmet_columns]} {
            ::silt::util::fail "$file:$n: [llength $cells] columns, expected [llength $unmet_columns]"
        }
        set u {}
        foreach c $unmet_columns v $cells { dict set u $c $v }
        foreach c $unmet_columns {
            if {[string trim [dict get $u $c]] eq ""} { ::silt::util::fail "$file:$n: empty $c" }
        }
        set graded 0
        foreach r [for_lab $specrows [dict get $u lab]] {
            if {[dict get $r id] eq [dict get $u id] && [dict get $u corner] in [dict get $r corners]} { set graded 1 }
        }
        if {!$graded} {
            ::silt::util::fail "$file:$n: [dict get $u id] is not a row of lab [dict get $u lab] graded at [dict get $u corner]"
        }
        set key [dict get $u lab]:[dict get $u id]/[dict get $u corner]
        if {$key in $seen} { ::silt::util::fail "$file:$n: $key listed twice" }
        lappend seen $key
        lappend out $u
    }
    if {!$header} { ::silt::util::fail "$file: no header line" }
    return $out
}

# unmet_keys: the id/corner keys listed for lab n. Arguments: unmet list, n.
proc ::silt::spec::unmet_keys {list n} {
    set out {}
    foreach u $list { if {[dict get $u lab] == $n} { lappend out [dict get $u id]/[dict get $u corner] } }
    return [lsort $out]
}

# unmet_diff: compare the rows a grade failed with the rows listed.
# Arguments: verdicts (dict id/corner -> PASS|FAIL), listed (id/corner keys).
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
        string compare [dict get $a id]/[dict get $a corner] [dict get $b id]/[dict get $b corner]
    }}} $list] {
        dict with u {
            lappend lines [format "  lab %s %-14s %-3s %4s C %5s V %-9s %10s (limit %s): %s" \
                $lab $id $corner $temp_c $vdd_v $view $measured $limit $why]
        }
    }
    return [join $lines \n]
}

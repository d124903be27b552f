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

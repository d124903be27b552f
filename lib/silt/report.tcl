# report: the grade table and the specification table as text.
namespace eval ::silt::report {}

proc ::silt::report::fmt {v} {
    if {![string is double -strict $v] || [string match -nocase *nan* $v]} { return $v }
    if {$v == 0} { return 0 }
    set a [expr {abs($v)}]
    if {$a >= 100} { return [format %.1f $v] }
    # six significant digits: mu = 1.00004 must not print as 1.000
    return [format %.6g $v]
}

# grade: the grade table. One row per (spec row, corner); last line counts.
# Results: {text passed failed}
proc ::silt::report::grade {g} {
    set lines {}
    lappend lines [format "%-14s %-6s %11s %-6s %-15s %-4s  %s" row corner value unit limit "" brief]
    set p 0; set f 0
    foreach r [dict get $g rows] {
        set brief [expr {[::silt::spec::revised $r] ? "(brief: [dict get $r brief])" : ""}]
        set line [format "%-14s %-6s %11s %-6s %-15s %-4s  %s" \
            [dict get $r id] [dict get $r corner] [fmt [dict get $r value]] [dict get $r unit] \
            [::silt::spec::limit_text $r] [dict get $r verdict] $brief]
        lappend lines [string trimright $line]
        if {[dict get $r verdict] eq "PASS"} { incr p } else {
            incr f
            set why [expr {[dict get $r note] ne "" ? [dict get $r note] : "[dict get $r meas] = [fmt [dict get $r value]] [dict get $r unit] at [dict get $r corner], limit [::silt::spec::limit_text $r]"}]
            lappend lines "    FAIL at corner [dict get $r corner]: $why"
        }
    }
    lappend lines "grade lab [dict get $g lab]: $p passed, $f failed"
    return [list [join $lines \n] $p $f]
}

# spec: the specification table for `silt spec`.
proc ::silt::report::spec {rows} {
    set lines {}
    lappend lines [format "%-14s %-6s %-15s %-34s %-12s %s" row unit "limit in force" "brief" corners "graded in"]
    foreach r $rows {
        set where {}
        foreach m [dict get $r measure] { lappend where "lab [lindex [split $m :] 0]" }
        lappend lines [string trimright [format "%-14s %-6s %-15s %-34s %-12s %s" [dict get $r id] [dict get $r unit] \
            [::silt::spec::limit_text $r] [dict get $r brief] [dict get $r corners] [join [lsort -unique $where] {, }]]]
        lappend lines "    [dict get $r quantity]"
        if {[dict get $r reason] ne "-"} { lappend lines "    reason: [dict get $r reason]" }
    }
    return [join $lines \n]
}

# sheet: a CACE-like datasheet over the graded references: per row and lab,
# min / typ (tt) / max over corners, limit, and the corners that failed.
proc ::silt::report::sheet {graded} {
    set lines {}
    lappend lines "# SILT datasheet (reference solutions)" ""
    lappend lines "| row | lab | unit | min | typ (tt) | max | limit | result |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach g $graded {
        set seen {}
        foreach r [dict get $g rows] { if {[dict get $r id] ni $seen} { lappend seen [dict get $r id] } }
        foreach id $seen {
            set vals {}; set typ "-"; set bad {}; set unit ""; set lim ""
            foreach r [dict get $g rows] {
                if {[dict get $r id] ne $id} continue
                set unit [dict get $r unit]; set lim [limit_text $r]
                set v [dict get $r value]
                if {[string is double -strict $v] && ![string match -nocase *nan* $v] && $v eq [string trim $v]} { lappend vals $v }
                if {[dict get $r corner] eq "tt"} { set typ [fmt $v] }
                if {[dict get $r verdict] ne "PASS"} { lappend bad [dict get $r corner] }
            }
            set vals [lsort -real $vals]
            set mn [expr {[llength $vals] ? [fmt [lindex $vals 0]] : "-"}]
            set mx [expr {[llength $vals] ? [fmt [lindex $vals end]] : "-"}]
            set res [expr {[llength $bad] ? "FAIL at [join $bad {, }]" : "PASS"}]
            lappend lines "| $id | [dict get $g lab] | $unit | $mn | $typ | $mx | $lim | $res |"
        }
    }
    return [join $lines \n]
}
proc ::silt::report::limit_text {r} { ::silt::spec::limit_text $r }

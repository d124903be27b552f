# handout: the "how it is graded" table of a lab handout, generated from
# spec/spec.tsv so the handout never retypes a limit. The table sits between
# the marker lines
#     <!-- silt:rows -->
#     <!-- /silt:rows -->
# of labs/labN/handout.md. Refresh every handout (from the repo root):
#     tclsh lib/silt/handout.tcl            (or: tclsh lib/silt/handout.tcl N ...)
# tests/handout.test checks that each committed block equals the generated one.
namespace eval ::silt::handout {
    variable begin "<!-- silt:rows -->"
    variable end   "<!-- /silt:rows -->"
}

# rows: the markdown table of the spec rows graded in lab n.
# Arguments: lab number, ?spec rows? (default: spec/spec.tsv). Results: text (no trailing newline).
proc ::silt::handout::rows {n {spec {}}} {
    if {$spec eq ""} { set spec [::silt::spec::load] }
    set rows [::silt::spec::for_lab $spec $n]
    if {![llength $rows]} {
        return "No row of spec/spec.tsv is graded in this lab: \`silt grade $n DIR\` prints the comparison and grades nothing."
    }
    set lines [list "| row | what is measured | limit | unit | corners | bench: measure |" "|---|---|---|---|---|---|"]
    foreach r $rows {
        set corners [dict get $r corners]
        if {$corners eq "-"} { set corners "(no corner)" }
        set bench [dict get $r bench]
        if {$bench eq "check"} { set bench "check (Tcl, no bench)" }
        lappend lines [format "| %s | %s | %s | %s | %s | %s: %s |" [dict get $r id] [dict get $r quantity] \
            [::silt::spec::limit_text $r] [dict get $r unit] $corners $bench [dict get $r meas]]
    }
    return [join $lines \n]
}

# block: the text between the markers of a handout, "" if there are none.
# Arguments: handout text. Results: the block without the marker lines.
proc ::silt::handout::block {text} {
    variable begin; variable end
    set a [string first $begin\n $text]
    set b [string first \n$end $text]
    if {$a < 0 || $b < $a} { return "" }
    return [string range $text [expr {$a + [string length $begin] + 1}] [expr {$b - 1}]]
}

# render: the handout text with its block replaced by the generated table.
# Arguments: handout text, lab number. Results: new text; an error if the markers are missing.
proc ::silt::handout::render {text n} {
    variable begin; variable end
    set a [string first $begin\n $text]
    set b [string first \n$end $text]
    if {$a < 0 || $b < $a} { ::silt::util::fail "handout of lab $n has no $begin ... $end block" }
    set head [string range $text 0 [expr {$a + [string length $begin]}]]
    return "$head[rows $n]\n[string range $text [expr {$b + 1}] end]"
}

# refresh: rewrite labs/labN/handout.md in place. Results: 1 if it changed.
proc ::silt::handout::refresh {n} {
    set f [file join $::silt::root labs lab$n handout.md]
    set old [::silt::util::readfile $f]
    set new [render $old $n]
    if {$new eq $old} { return 0 }
    ::silt::util::writefile $f $new
    return 1
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] silt.tcl]
    set labs $::argv
    if {![llength $labs]} {
        foreach f [lsort [glob -directory [file join $::silt::root labs] lab*/handout.md]] {
            lappend labs [string range [file tail [file dirname $f]] 3 end]
        }
    }
    foreach n $labs { puts "lab $n: [expr {[::silt::handout::refresh $n] ? {rows rewritten} : {up to date}}]" }
}

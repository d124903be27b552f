# Handouts: the graded rows are generated from spec/spec.tsv (lib/silt/handout.tcl),
# the instructor's key is never copied to a student, and a student handout has the
# sections a handout needs and no project-internal text. No simulator needed.
source [file join [file dirname [info script]] common.tcl]
source [file join $::silt_root lib silt handout.tcl]

set ::labs {}
foreach f [lsort [glob -directory [file join $::silt_root labs] lab*/handout.md]] {
    lappend ::labs [string range [file tail [file dirname $f]] 3 end]
}
proc handout {n} { ::silt::util::readfile [file join $::silt_root labs lab$n handout.md] }

test handout-1.0 {labs 1 to 5 have a handout} -body {
    expr {[llength [lsearch -all -inline -regexp $::labs {^[1-5]$}]] == 5}
} -result 1
foreach n $::labs {
    test handout-1.$n "lab $n: the committed rows block equals the generated one (refresh: tclsh lib/silt/handout.tcl $n)" -body {
        set b [::silt::handout::block [handout $n]]
        list [expr {$b ne ""}] [expr {$b eq [::silt::handout::rows $n]}]
    } -result {1 1}
}
test handout-2.1 {a changed limit changes the generated block, so a stale handout is caught} -body {
    set spec [::silt::spec::load]
    set i [lsearch -exact [lmap r $spec { dict get $r id }] s21_loss_tank]
    set r [lindex $spec $i]
    dict set r limit 0.7; dict set r hi 0.7
    set b [::silt::handout::block [handout 4]]
    list [string match "*| s21_loss_tank |*| <= 0.8 |*" $b] [expr {[::silt::handout::rows 4 [lreplace $spec $i $i $r]] eq $b}]
} -result {1 0}
test handout-2.2 {a handout without the markers is refused, naming the markers} -body {
    ::silt::handout::render "# Lab 9\nno table here\n" 9
} -returnCodes error -result {handout of lab 9 has no <!-- silt:rows --> ... <!-- /silt:rows --> block}
test handout-2.3 {render keeps the text around the block and replaces only the block} -body {
    set t "head\n<!-- silt:rows -->\nstale\n<!-- /silt:rows -->\ntail\n"
    set out [::silt::handout::render $t 4]
    list [string match "head\n<!-- silt:rows -->\n| row |*\n<!-- /silt:rows -->\ntail\n" $out] [string match *stale* $out]
} -result {1 0}
test handout-2.4 {a lab with no spec rows says so (lab 3 is compared, not graded)} -body {
    ::silt::handout::rows 3
} -match glob -result {No row of spec/spec.tsv is graded in this lab*}

# the instructor's key: present for every lab, never copied by `silt start`
foreach n $::labs {
    test handout-3.$n "lab $n: key.md exists and silt start copies the handout but not key.md" -body {
        set d [tmpdir handout3$n]
        lassign [silt start $n $d --no-open] rc
        set dst [file join $d lab$n]
        list $rc [file exists [file join $::silt_root labs lab$n key.md]] [file exists [file join $dst handout.md]] \
            [llength [glob -nocomplain -directory $dst -types f key.md */key.md]]
    } -result {0 1 1 0}
}

# a student handout: the sections a handout needs, nothing about the project's own history
set ::sections {{## Goal} {## Papers} {## What you derive} {hand in} {## How it is graded} {## Running a bench by hand}}
foreach n $::labs {
    test handout-4.$n "lab $n: the handout has goal, papers, derivation, hand-in, grading and bench sections" -body {
        set t [handout $n]
        lmap s $::sections { expr {[string first $s $t] >= 0} }
    } -result {1 1 1 1 1 1}
    test handout-5.$n "lab $n: no project-internal text, no path outside the student's copy, silt deck form" -body {
        set t [handout $n]
        list [regexp -all -nocase -inline {\missues?\M|\m20[0-9][0-9]-[0-9][0-9]-[0-9][0-9]\M|loaded machine|\.\./shared|reference answer} $t] \
             [regexp "silt deck $n DIR \[a-z0-9_\]+ (tt|ss|ff)" $t]
    } -result {{} 1}
}

cleanupTests

# cli: `silt VERB ...`, dispatched through one table.
namespace eval ::silt::cli {
    variable verbs {
        help  {{?VERB?}              "this help, or one verb's usage"}
        spec  {{}                    "print the specification table (limits in force, brief figures, reasons)"}
        start {{N DIR ?--no-open?}   "copy lab N's starter into DIR/labN (never overwrites) and open it in xschem"}
        grade {{N DIR}               "grade the submission in DIR against lab N's rows at every corner"}
        ref   {{N}                   "grade lab N's reference solution"}
        fault {{N NAME}              "break a copy of lab N's reference with fault NAME; exit 0 only if the grader catches it"}
        sheet {{?--no-plots?}         "grade every reference; write docs/datasheet.md and its plots docs/img/*.png"}
    }
}

proc ::silt::cli::usage {{verb {}}} {
    variable verbs
    if {$verb ne "" && [dict exists $verbs $verb]} {
        lassign [dict get $verbs $verb] args text
        return "usage: silt $verb[expr {$args ne "" ? " $args" : ""}]\n  $text"
    }
    set lines {"usage: silt VERB ARGS" "verbs:"}
    dict for {v d} $verbs { lappend lines [format "  %-6s %-22s %s" $v [lindex $d 0] [lindex $d 1]] }
    return [join $lines \n]
}

# main: Arguments: argv. Results: exit code (output already printed).
proc ::silt::cli::main {argv} {
    variable verbs
    if {![llength $argv]} { puts stderr [usage]; return 2 }
    set verb [lindex $argv 0]
    set args [lrange $argv 1 end]
    if {$verb in {-h --help}} { set verb help }
    if {![dict exists $verbs $verb]} {
        puts stderr "silt: unknown verb '$verb' (try: silt help)"
        return 2
    }
    set ::silt::cli::cur $verb
    if {[catch {verb_$verb {*}$args} rc opt]} {
        set ec [dict get $opt -errorcode]
        if {[lindex $ec 0] eq "SILT"} {
            puts stderr "silt $verb: $rc"
            return [lindex $ec 1]
        }
        if {[string match "wrong # args*" $rc] && [string match "*verb_$verb*" $rc]} {
            puts stderr [usage $verb]
            return 2
        }
        puts stderr "silt $verb: internal error: $rc"
        if {[info exists ::env(SILT_DEBUG)]} { puts stderr [dict get $opt -errorinfo] }
        return 1
    }
    return $rc
}

proc ::silt::cli::verb_help {{verb {}}} {
    variable verbs
    if {$verb ne "" && ![dict exists $verbs $verb]} { ::silt::util::fail "unknown verb '$verb'" }
    puts [usage $verb]
    return 0
}

proc ::silt::cli::verb_spec {} {
    puts [::silt::report::spec [::silt::spec::load]]
    return 0
}

proc ::silt::cli::verb_start {n dir args} {
    set open 1
    foreach a $args {
        if {$a eq "--no-open"} { set open 0 } else { ::silt::util::fail "unknown option '$a' ([usage start])" }
    }
    set desc [::silt::lab::load $n]
    set parent [file dirname [file normalize $dir]]
    if {![file isdirectory $parent]} { ::silt::util::fail "no such folder: $parent" }
    if {[file exists $dir] && ![file isdirectory $dir]} { ::silt::util::fail "$dir exists and is not a folder" }
    set dst [file join $dir lab$n]
    set ld [dict get $desc dir]
    # stage the starter, bench and handout, then copy without overwriting anything
    set stage [::silt::util::build_dir start lab$n]
    file delete -force $stage
    file mkdir $stage
    ::silt::util::copy_tree [file join $ld starter] $stage
    if {[file isdirectory [file join $ld bench]]} { ::silt::util::copy_tree [file join $ld bench] [file join $stage bench] }
    if {[file exists [file join $ld handout.md]]} { file copy [file join $ld handout.md] $stage }
    file mkdir $dst
    set files [::silt::util::copy_tree $stage $dst]
    puts "lab $n: [llength $files] files copied into $dst"
    set sch [file join $dst [dict get $desc cell].sch]
    if {!$open} { return 0 }
    return [open_xschem $sch]
}

# open_xschem: open the schematic with the kit's xschemrc and our symbols.
# SILT_XSCHEM_COMMAND (tests) runs Tcl in xschem after loading and waits for it.
proc ::silt::cli::open_xschem {sch} {
    set rc [::silt::util::kitfile libs.tech/xschem/xschemrc]
    set tcl "append XSCHEM_LIBRARY_PATH :[file dirname [file normalize $sch]]:[file join $::silt::root lib xschem]"
    set cmd [list xschem --rcfile $rc --tcl $tcl]
    if {[info exists ::env(SILT_XSCHEM_COMMAND)]} {
        lappend cmd -r --command $::env(SILT_XSCHEM_COMMAND) $sch
        if {[catch {exec {*}$cmd < /dev/null >@ stdout 2>@ stderr} err]} {
            # xschem exits non-zero after a scripted exit; the test checks what the command wrote
        }
        return 0
    }
    if {![info exists ::env(DISPLAY)] || $::env(DISPLAY) eq ""} {
        puts "no display: open it with: xschem --rcfile $rc $sch"
        return 0
    }
    exec {*}$cmd -b $sch < /dev/null > /dev/null 2> /dev/null &
    puts "xschem opened $sch"
    return 0
}

proc ::silt::cli::print_grade {g} {
    lassign [::silt::report::grade $g] text p f
    puts $text
    return [expr {$f == 0 && $p > 0 ? 0 : 1}]
}

proc ::silt::cli::verb_grade {n dir} {
    set desc [::silt::lab::load $n]
    return [print_result $desc [::silt::lab::grade $n $dir]]
}

proc ::silt::cli::verb_ref {n} {
    set desc [::silt::lab::load $n]
    return [print_result $desc [::silt::lab::grade $n [file join [dict get $desc dir] ref] ref]]
}

# print_result: a graded lab prints its verdicts; an ungraded lab with a
# `compare` key (lab 3) prints the comparison and exits 0 when it ran.
proc ::silt::cli::print_result {desc g} {
    if {![dict get $desc graded] && [dict exists $desc compare]} {
        puts [::silt::compare::run $desc [file join [dict get $g base] src] [dict get $g base] [dict get $g runs]]
        return 0
    }
    return [print_grade $g]
}

proc ::silt::cli::verb_fault {n name} {
    set r [::silt::lab::fault $n $name]
    print_grade [dict get $r grade]
    if {[llength [dict get $r escaped]]} {
        puts "fault $name ESCAPED: rows [join [dict get $r escaped] {, }] did not fail (failed: [join [dict get $r failed] {, }])"
        return 1
    }
    set at [expr {[llength [dict get $r corners]] ? " (graded at [join [dict get $r corners] {, }])" : ""}]
    puts "fault $name caught: rows [join [dict get $r caught] {, }] failed as expected$at"
    return 0
}

# verb_sheet: grade every reference, write docs/datasheet.md and its plots
# (docs/img/*.png), progress on stderr. PVT/Monte Carlo columns come from
# ::silt::pvt::sheet_stats when that proc exists (dict keyed "row:lab" or
# "row", see ::silt::report::stat). Exit 0 when the sheet is written and every
# failing row is listed in spec/unmet.tsv.
proc ::silt::cli::verb_sheet {args} {
    set plots 1
    foreach a $args {
        if {$a eq "--no-plots"} { set plots 0 } else { ::silt::util::fail "unknown option '$a' ([usage sheet])" }
    }
    set t0 [clock milliseconds]
    set graded {}
    foreach n [::silt::report::labs] {
        ::silt::report::progress "grading lab $n reference"
        set t1 [clock milliseconds]
        lappend graded [::silt::lab::grade $n [file join $::silt::root labs lab$n ref] ref]
        ::silt::report::progress "lab $n graded in [format %.1f [expr {([clock milliseconds] - $t1)/1000.0}]] s"
    }
    if {![llength $graded]} { ::silt::util::fail "no lab is available to grade yet" 3 }
    set stats {}
    if {[info commands ::silt::pvt::sheet_stats] ne ""} {
        ::silt::report::progress "PVT and Monte Carlo results"
        set stats [::silt::pvt::sheet_stats]
    }
    set unmet [::silt::report::load_unmet]
    set docs [file join $::silt::root docs]
    set pl {}
    set plot_err ""
    # a plot that cannot be drawn leaves the tables written and the exit code 1
    if {$plots && [catch {::silt::report::plots $graded [file join $docs img]} pl]} {
        set plot_err $pl
        set pl {}
        ::silt::report::progress "plots FAILED: $plot_err"
    }
    set md [file join $docs datasheet.md]
    ::silt::util::writefile $md [::silt::report::datasheet $graded $stats $unmet $pl [::silt::report::provenance $stats]]\n
    set T [::silt::report::table $graded $stats $unmet]
    set unlisted 0
    foreach f [dict get $T failing] {
        lassign $f id lab bad
        set in 0
        foreach u $unmet { if {[dict get $u id] eq $id && [dict get $u lab] eq $lab} { set in 1 } }
        puts "[expr {$in ? "not met (spec/unmet.tsv)" : "FAIL, not in spec/unmet.tsv"}]: $id lab $lab at [join $bad {, }]"
        if {!$in} { incr unlisted }
    }
    puts "sheet: wrote $md and [llength $pl] plots in [format %.0f [expr {([clock milliseconds] - $t0)/1000.0}]] s; [llength [dict get $T failing]] rows fail, $unlisted of them not in spec/unmet.tsv"
    if {$plot_err ne ""} { puts "sheet: plots failed: $plot_err" }
    return [expr {$unlisted || $plot_err ne "" ? 1 : 0}]
}

# cli: `silt VERB ...`, dispatched through one table.
namespace eval ::silt::cli {
    variable verbs {
        help  {{?VERB?}              "this help, or one verb's usage"}
        spec  {{}                    "print the specification table (limits in force, brief figures, reasons)"}
        start {{N DIR ?--no-open?}   "copy lab N's starter into DIR/labN (never overwrites) and open it in xschem"}
        grade {{N DIR ?--pvt|--mc N?} "grade the submission in DIR against lab N's rows at every corner (--pvt: 5 corners x 3 temperatures x 3 supplies; --mc N: N Monte Carlo runs, see lib/silt/pvt.tcl)"}
        ref   {{N ?--pvt|--mc N?}    "grade lab N's reference solution"}
        fault {{N NAME}              "break a copy of lab N's reference with fault NAME; exit 0 only if the grader catches it"}
        sheet {{}                    "grade every reference and print the datasheet (min/typ/max over corners)"}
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

proc ::silt::cli::verb_grade {n dir args} {
    set desc [::silt::lab::load $n]
    set mode [::silt::pvt::flags $args]
    if {[llength $mode]} { return [::silt::pvt::print [::silt::lab::grade $n $dir {} {} $mode]] }
    return [print_result $desc [::silt::lab::grade $n $dir]]
}

proc ::silt::cli::verb_ref {n args} {
    set desc [::silt::lab::load $n]
    set mode [::silt::pvt::flags $args]
    if {[llength $mode]} { return [::silt::pvt::print [::silt::lab::grade $n [file join [dict get $desc dir] ref] ref {} $mode]] }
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

proc ::silt::cli::verb_sheet {} {
    set spec [::silt::spec::load]
    set graded {}
    foreach d [lsort [glob -nocomplain -directory [file join $::silt::root labs] lab*]] {
        set n [string range [file tail $d] 3 end]
        if {![file exists [file join $d lab.tcl]] || ![llength [::silt::spec::for_lab $spec $n]]} continue
        lappend graded [::silt::lab::grade $n [file join $d ref] ref]
    }
    if {![llength $graded]} { ::silt::util::fail "no lab is available to grade yet" 3 }
    set text [::silt::report::sheet $graded]
    puts $text
    ::silt::util::writefile [file join [::silt::util::build_dir] sheet.md] $text\n
    foreach g $graded { foreach r [dict get $g rows] { if {[dict get $r verdict] ne "PASS"} { return 1 } } }
    return 0
}

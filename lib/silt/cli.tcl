# cli: `silt VERB ...`, dispatched through one table.
namespace eval ::silt::cli {
    variable verbs {
        help  {{?VERB?}              "this help, or one verb's usage"}
        spec  {{}                    "print the specification table (limits in force, brief figures, reasons)"}
        start {{N DIR ?--no-open?}   "copy lab N's starter into DIR/labN (never overwrites) and open it in xschem"}
        grade {{N DIR... ?--json FILE? ?--csv FILE? ?--pvt|--mc N?} "grade the submission in DIR against lab N's rows at every corner (--pvt: 5 corners x 3 temperatures x 3 supplies; --mc N: N Monte Carlo runs, lib/silt/pvt.tcl); several DIRs (a class) grade one after another, one progress line each, then a summary; --json/--csv write the rows for staff. Exit: 0 all PASS, 1 a graded FAIL, 2 refused (unusable input); for several DIRs the largest"}
        ref   {{N ?--pvt|--mc N?}    "grade lab N's reference solution (--pvt, --mc N as for grade)"}
        fault {{N NAME}              "break a copy of lab N's reference with fault NAME; exit 0 only if the grader catches it"}
        faults {{N}                  "list lab N's faults (name, file, rows expected to FAIL)"}
        deck  {{N DIR BENCH CORNER}  "write the ngspice deck the grader would run for BENCH at CORNER on the submission in DIR, and print the command that runs it"}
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
    dict for {v d} $verbs { lappend lines [format "  %-6s %-22s %s" $v [lindex $d 0] [lindex [split [lindex $d 1] \;] 0]] }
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
    # every verb answers --help with its usage, exit 0
    if {[lsearch -exact $args --help] >= 0 || [lsearch -exact $args -h] >= 0} {
        puts [usage $verb]
        return 0
    }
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
    set stage [::silt::util::build_dir start lab$n-[pid]]
    file delete -force $stage
    file mkdir $stage
    ::silt::util::copy_tree [file join $ld starter] $stage
    if {[file isdirectory [file join $ld bench]]} { ::silt::util::copy_tree [file join $ld bench] [file join $stage bench] }
    if {[file exists [file join $ld handout.md]]} { file copy [file join $ld handout.md] $stage }
    # an xschemrc beside the schematic: `xschem lna.sch` in that folder finds the kit and our symbols
    ::silt::util::writefile [file join $stage xschemrc] [xschemrc_text]
    file mkdir $dst
    try {
        set files [::silt::util::copy_tree $stage $dst]
    } finally {
        file delete -force $stage
    }
    puts "lab $n: [llength $files] files copied into $dst"
    set sch [file join $dst [dict get $desc cell].sch]
    if {!$open} {
        puts "open it: cd [shq [file normalize $dst]] && xschem [dict get $desc cell].sch"
        return 0
    }
    return [open_xschem $sch]
}

# xschemrc_text: the lab folder's xschemrc: the kit's rc (PDK_ROOT from the
# environment, else the one this copy was started with) and the project's
# symbols, then the folder itself. Paths are Tcl list words (any characters).
proc ::silt::cli::xschemrc_text {} {
    set pdk [::silt::util::pdk_root]
    set L [list "# written by silt start: the sky130 kit's xschem setup and the SILT symbols" \
        "if {!\[info exists ::env(PDK_ROOT)\] || \$::env(PDK_ROOT) eq {}} { set ::env(PDK_ROOT) [list $pdk] }" \
        {source [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]} \
        [list append XSCHEM_LIBRARY_PATH :[file join $::silt::root lib xschem]] \
        {append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]} \
        "# the kit's rc listens on TCP port 2022; 0 lets two xschem windows run side by side" \
        {set bespice_listen_port 0}]
    return [join $L \n]\n
}

# open_xschem: open the schematic as a student would: `xschem CELL.sch` in
# the lab folder, which reads the xschemrc that start wrote there.
# SILT_XSCHEM_COMMAND (tests) runs Tcl in xschem after loading and waits for it.
proc ::silt::cli::open_xschem {sch} {
    set dir [file dirname [file normalize $sch]]
    set cmd [list xschem]
    if {[info exists ::env(SILT_XSCHEM_COMMAND)]} {
        lappend cmd -r --command $::env(SILT_XSCHEM_COMMAND) [file tail $sch]
        cd $dir
        if {[catch {exec {*}$cmd < /dev/null >@ stdout 2>@ stderr} err]} {
            # xschem exits non-zero after a scripted exit; the test checks what the command wrote
        }
        return 0
    }
    if {![info exists ::env(DISPLAY)] || $::env(DISPLAY) eq ""} {
        puts "no display: open it with: cd [shq $dir] && xschem [shq [file tail $sch]]"
        return 0
    }
    cd $dir
    exec {*}$cmd -b [file tail $sch] < /dev/null > /dev/null 2> /dev/null &
    puts "xschem opened $sch"
    return 0
}

# print_grade: the grade table, a hint under every FAIL line. Results: exit code.
proc ::silt::cli::print_grade {g} {
    lassign [::silt::report::grade $g] text p f
    set fails [lmap r [dict get $g rows] {expr {[dict get $r verdict] eq "PASS" ? [continue] : $r}}]
    set out {}
    foreach line [split $text \n] {
        lappend out $line
        if {[string match "    FAIL at corner *" $line]} {
            set r [lindex $fails 0]
            set fails [lrange $fails 1 end]
            set h [row_hint [dict get $g lab] $r]
            if {$h ne ""} { lappend out "    hint: $h" }
        }
    }
    puts [join $out \n]
    return [expr {$f == 0 && $p > 0 ? 0 : 1}]
}

# hint: what a student can do about a FAILed row: lab.tcl `hints {ID TEXT}`
# first, else lib/silt/hints.tsv (data). Results: text, or "".
proc ::silt::cli::hint {n id} {
    variable hints
    if {![catch {::silt::lab::load $n} desc] && [dict exists $desc hints $id]} { return [dict get $desc hints $id] }
    if {![info exists hints]} {
        set hints {}
        foreach l [split [::silt::util::readfile [file join $::silt::libdir hints.tsv]] \n] {
            if {[regexp {^\s*(#|$)} $l]} continue
            lassign [split $l \t] k v
            dict set hints $k $v
        }
    }
    expr {[dict exists $hints $id] ? [dict get $hints $id] : ""}
}

# row_hint: the hint of a FAILed row that has a value (a row without one
# carries its own note: what stopped the measurement comes first).
proc ::silt::cli::row_hint {n r} {
    if {[dict get $r verdict] eq "PASS" || ![string is double -strict [dict get $r value]]} { return "" }
    hint $n [dict get $r id]
}

# verb_grade: one submission prints its table; several (a class) print one
# progress line each on stderr and a summary. --json FILE / --csv FILE write
# the rows (corner, value, limit, verdict, hint) with tool versions and seed.
proc ::silt::cli::verb_grade {n args} {
    set json ""; set csv ""; set dirs {}; set pvt {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set a [lindex $args $i]
        switch -- $a {
            --json { set json [lindex $args [incr i]]; if {$json eq ""} { ::silt::util::fail "--json needs a FILE" } }
            --csv  { set csv [lindex $args [incr i]]; if {$csv eq ""} { ::silt::util::fail "--csv needs a FILE" } }
            --pvt - --unmet { lappend pvt $a }
            --mc - --corners - --benches - --state { lappend pvt $a [lindex $args [incr i]] }
            default {
                if {[string match --* $a]} { ::silt::util::fail "unknown option '$a' ([usage grade])" }
                lappend dirs $a
            }
        }
    }
    if {![llength $dirs]} { return -code error "wrong # args: should be \"verb_grade n dir\"" }
    set desc [::silt::lab::load $n]
    # --pvt / --mc N: the grid or Monte Carlo table of one submission (lib/silt/pvt.tcl)
    set mode [::silt::pvt::flags $pvt]
    if {[llength $mode]} {
        if {[llength $dirs] != 1 || $json ne "" || $csv ne ""} { ::silt::util::fail "--pvt and --mc grade one folder, without --json/--csv" }
        return [::silt::pvt::print [::silt::lab::grade $n [lindex $dirs 0] {} {} $mode]]
    }
    if {[llength $dirs] == 1 && $csv eq ""} {
        set dir [lindex $dirs 0]
        if {[catch {::silt::lab::grade $n $dir} g opt]} {
            if {$json ne ""} { write_json $json $n [list [refused $dir $opt $g]] }
            return -options $opt $g
        }
        set rc [print_result $desc $g]
        if {$json ne ""} { write_json $json $n [list [dict create dir $dir exit $rc grade $g]] }
        return $rc
    }
    return [batch $n $desc $dirs $json $csv]
}

# refused: the record of a submission the grader refused (or could not grade).
proc ::silt::cli::refused {dir opt msg} {
    set ec [dict get $opt -errorcode]
    set code [expr {[lindex $ec 0] eq "SILT" ? [lindex $ec 1] : 1}]
    dict create dir $dir exit $code error $msg
}

# batch: grade DIRS one after another. Results: the largest exit code.
proc ::silt::cli::batch {n desc dirs json csv} {
    set t0 [clock milliseconds]
    set recs {}
    set k 0
    set worst 0
    set counts [dict create 0 0 1 0 2 0]
    set quiet [expr {[info exists ::env(SILT_QUIET)] ? $::env(SILT_QUIET) : ""}]
    foreach dir $dirs {
        incr k
        set t1 [clock milliseconds]
        set ::env(SILT_QUIET) 1
        set rc [catch {::silt::lab::grade $n $dir} g opt]
        if {$quiet eq ""} { unset ::env(SILT_QUIET) } else { set ::env(SILT_QUIET) $quiet }
        if {$rc} {
            set r [refused $dir $opt $g]
            set what "refused: $g"
        } else {
            set p 0; set f 0
            foreach row [dict get $g rows] { if {[dict get $row verdict] eq "PASS"} { incr p } else { incr f } }
            set r [dict create dir $dir exit [expr {$f == 0 && $p > 0 ? 0 : 1}] grade $g]
            set what "$p passed, $f failed"
        }
        set e [dict get $r exit]
        dict incr counts [expr {$e > 2 ? 2 : $e}]
        if {$e > $worst} { set worst $e }
        lappend recs $r
        ::silt::util::progress [format "\[%d/%d\] %s: %s (exit %d, %.1f s)" $k [llength $dirs] $dir $what $e [expr {([clock milliseconds] - $t1) / 1000.0}]]
    }
    if {$json ne ""} { write_json $json $n $recs }
    if {$csv ne ""} { write_csv $csv $n $recs }
    puts [format "grade lab %s: %d submissions: %d all PASS, %d with a FAIL, %d refused" $n [llength $dirs] \
        [dict get $counts 0] [dict get $counts 1] [dict get $counts 2]]
    ::silt::util::progress [format "batch of %d graded in %.0f s" [llength $dirs] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $worst
}

# versions: the tools and kit a grade ran with (for --json), measured once.
proc ::silt::cli::versions {} {
    variable versions
    if {[info exists versions]} { return $versions }
    set versions {}
    foreach {k cmd re} {
        ngspice {ngspice -v} {ngspice-\S+|ngspice\s+\S+.*}
        xschem {xschem -v} {XSCHEM V\S+}
        magic {magic -dnull -noconsole --version} {\S+}
        bwrap {bwrap --version} {bubblewrap \S+}
    } {
        set v unknown
        if {![catch {exec {*}$cmd < /dev/null 2>@1} o] || $o ne ""} { regexp $re $o v }
        dict set versions $k [string trim $v]
    }
    set c unknown
    catch {set c [exec git -C $::silt::root rev-parse --short HEAD 2>/dev/null]}
    dict set versions silt $c
    dict set versions kit [expr {[info exists ::env(PDK_ROOT)] ? [file join $::env(PDK_ROOT) sky130A] : ""}]
    dict set versions kit_corrected [expr {![::silt::kit::as_shipped]}]
    return $versions
}

proc ::silt::cli::json_str {s} {
    set m {\\ \\\\ \" \\\" \n \\n \r \\r \t \\t}
    for {set c 0} {$c < 32} {incr c} {
        set ch [format %c $c]
        if {$ch ni {\n \r \t}} { lappend m $ch [format \\u%04x $c] }
    }
    return "\"[string map $m $s]\""
}
proc ::silt::cli::json_val {v} {
    if {[string is double -strict $v] && ![regexp -nocase {nan|inf} $v]} { return $v }
    json_str $v
}

# write_json: {lab, versions, seed, submissions: [{dir, exit, error | rows}]}
proc ::silt::cli::write_json {file n recs} {
    set seed [expr {[info exists ::env(SILT_SEED)] ? [json_val $::env(SILT_SEED)] : "null"}]
    set vs {}
    dict for {k v} [versions] { lappend vs "[json_str $k]: [json_val $v]" }
    set subs {}
    foreach r $recs {
        set f [list "\"dir\": [json_str [file normalize [dict get $r dir]]]" "\"exit\": [dict get $r exit]"]
        if {[dict exists $r error]} {
            lappend f "\"verdict\": \"REFUSED\"" "\"error\": [json_str [dict get $r error]]" "\"rows\": \[\]"
        } else {
            lappend f "\"verdict\": [json_str [expr {[dict get $r exit] == 0 ? "PASS" : "FAIL"}]]"
            set rows {}
            foreach row [dict get $r grade rows] {
                set h [row_hint $n $row]
                lappend rows "{\"row\": [json_str [dict get $row id]], \"corner\": [json_str [dict get $row corner]], \"value\": [json_val [dict get $row value]], \"unit\": [json_str [dict get $row unit]], \"limit\": [json_str [::silt::spec::limit_text $row]], \"verdict\": [json_str [dict get $row verdict]], \"note\": [json_str [dict get $row note]], \"hint\": [json_str $h]}"
            }
            lappend f "\"rows\": \[\n    [join $rows ",\n    "]\n  \]"
        }
        lappend subs "  {[join $f {, }]}"
    }
    ::silt::util::writefile $file "{\"lab\": $n, \"seed\": $seed, \"versions\": {[join $vs {, }]},\n\"submissions\": \[\n[join $subs ",\n"]\n\]}\n"
}

# write_csv: one line per (submission, row, corner); a refused submission is one line.
proc ::silt::cli::write_csv {file n recs} {
    set L [list [join {submission exit row corner value unit limit verdict hint note} ,]]
    foreach r $recs {
        set d [file normalize [dict get $r dir]]
        if {[dict exists $r error]} {
            lappend L [join [lmap x [list $d [dict get $r exit] - - - - - REFUSED "" [dict get $r error]] {csv_cell $x}] ,]
            continue
        }
        foreach row [dict get $r grade rows] {
            set h [row_hint $n $row]
            lappend L [join [lmap x [list $d [dict get $r exit] [dict get $row id] [dict get $row corner] [dict get $row value] \
                [dict get $row unit] [::silt::spec::limit_text $row] [dict get $row verdict] $h [dict get $row note]] {csv_cell $x}] ,]
        }
    }
    ::silt::util::writefile $file [join $L \n]\n
}
proc ::silt::cli::csv_cell {s} {
    if {[regexp {[",\n]} $s]} { return "\"[string map {\" \"\"} $s]\"" }
    return $s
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
    set b [dict get $r benches]
    append at [expr {$b eq "all" ? "" : [llength $b] ? " on [join $b {, }]" : " on the layout flow and checks"}]
    puts "fault $name caught: rows [join [dict get $r caught] {, }] failed as expected$at"
    return 0
}

proc ::silt::cli::verb_faults {n} {
    set desc [::silt::lab::load $n]
    set f [dict get $desc faults]
    if {![dict size $f]} { puts "lab $n has no faults"; return 0 }
    dict for {name d} $f {
        set at [dict get [dict merge {corners {}} $d] corners]
        puts [format "%-20s %-14s expect FAIL: %s%s" $name [dict get $d file] [join [dict get $d expect_fail] {, }] \
            [expr {[llength $at] ? " (graded at [join $at {, }])" : ""}]]
    }
    return 0
}

proc ::silt::cli::verb_deck {n dir bench corner} {
    set out [::silt::lab::deck $n $dir $bench $corner]
    puts "deck: [file join $out deck.spice]"
    puts "run it: cd [shq $out] && ngspice -b deck.spice"
    return 0
}

# shq: a word quoted for a POSIX shell (printed commands a student pastes).
proc ::silt::cli::shq {s} {
    if {[regexp {^[A-Za-z0-9_./+-]+$} $s]} { return $s }
    return "'[string map [list ' '\\''] $s]'"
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

# lab: what a lab is (labs/labN/lab.tcl), and grading a submission of it.
namespace eval ::silt::lab {}

# dir: the folder of lab n. Results: path, or an error for an unknown lab.
proc ::silt::lab::dir {n} {
    if {![string is integer -strict $n] || $n < 1} { ::silt::util::fail "lab number must be a whole number from 1 to 7, not '$n'" }
    set d [file join $::silt::root labs lab$n]
    if {$n > 7} { ::silt::util::fail "there is no lab $n: the course has labs 1 to 7" }
    if {![file exists [file join $d lab.tcl]]} { ::silt::util::fail "lab $n is not available yet in this release" 3 }
    return $d
}

# load: the lab's description dict, with defaults and checks.
proc ::silt::lab::load {n} {
    set d [dir $n]
    set desc [::silt::util::read_dict [file join $d lab.tcl]]
    if {[catch {dict size $desc}]} { ::silt::util::fail "labs/lab$n/lab.tcl is not a Tcl dict" 1 }
    set desc [dict merge {params {} faults {} files {} graded 1} $desc]
    foreach k {title cell benches} {
        if {![dict exists $desc $k]} { ::silt::util::fail "labs/lab$n/lab.tcl has no '$k'" 1 }
    }
    if {[dict get $desc cell] eq "" && ![dict exists $desc parts]} { ::silt::util::fail "labs/lab$n/lab.tcl has no cell and no parts" 1 }
    # one mechanism for other labs' cells: parts (the former `uses` key is gone)
    if {[dict exists $desc uses]} { ::silt::util::fail "labs/lab$n/lab.tcl: 'uses' is replaced by 'parts {CELL {lab N from ref}}' (docs/architecture.md 4)" 1 }
    dict set desc n $n
    dict set desc dir $d
    return $desc
}

# check_submission: the folder exists and holds the lab's files.
proc ::silt::lab::check_submission {desc sub} {
    if {![file isdirectory $sub]} { ::silt::util::fail "no such folder: $sub" }
    if {![file readable $sub] || ![file executable $sub]} { ::silt::util::fail "cannot read folder: $sub" }
    set need [dict get $desc files]
    if {[dict get $desc cell] ne ""} { set need [concat [list [dict get $desc cell].sch] $need] }
    # a link is refused before anything reads through it (util::copy_submission)
    foreach f $need {
        if {![catch {file type [file join $sub $f]} ty] && $ty eq "link"} {
            ::silt::util::fail "refusing the symbolic link [file join $sub $f] (-> [file readlink [file join $sub $f]]): links are not followed out of a submission; copy the file in instead"
        }
    }
    foreach f $need {
        if {![file readable [file join $sub $f]]} {
            ::silt::util::fail "missing [file join $sub $f] (lab [dict get $desc n] needs: [join [lsort -unique $need] {, }])"
        }
    }
}

# check_netlist: a student netlist is included into our decks, so it may only
# describe a circuit. A whitelist, not a list of bad things: outside a
# subcircuit only comments; .subckt NAME (NAME one of the submission's own
# schematics, OWN, or any name when OWN is not given, but never a grader- or
# kit-owned name: spiral_*, sky130_*), .ends, .param name=expression (inside
# a subcircuit), and element lines of
# the kinds R C L K M X D Q J V I E F G H B whose tokens use the characters of
# names, numbers and expressions. Anything else (.include, .lib, .control,
# .model, .func, XSPICE 'a' devices that read files, quoted strings)
# brought in through attributes, format strings or code blocks is refused
# with its line (exit 2).
proc ::silt::lab::check_netlist {net {own {}}} {
    set n 0
    set sub ""
    set lines [split [::silt::util::readfile $net] \n]
    set why "benches own analyses and includes"
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set n [expr {$i + 1}]
        set t [string trim [lindex $lines $i]]
        # continuation lines belong to the element above them
        while {$i + 1 < [llength $lines] && [string index [string trimleft [lindex $lines $i+1]] 0] eq "+"} {
            incr i
            append t " " [string range [string trimleft [lindex $lines $i]] 1 end]
        }
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set lt [string tolower $t]
        set kw [lindex [regexp -inline {^\S+} $lt] 0]
        if {[string index $kw 0] eq "."} {
            switch -- $kw {
                .subckt {
                    if {$sub ne ""} { ::silt::util::fail "netlist line $n: a .subckt inside .subckt $sub is not allowed" 2 }
                    set sub [lindex [regexp -all -inline {\S+} $lt] 1]
                    if {[regexp {^(spiral_|sky130_)} $sub]} {
                        ::silt::util::fail "netlist line $n: .subckt $sub would replace a model the grader or the kit owns: rename the schematic" 2
                    }
                    if {[llength $own] && $sub ni $own} {
                        ::silt::util::fail "netlist line $n: .subckt $sub is not one of the submission's schematics ([join $own {, }]): a subcircuit comes from a schematic, not from an attribute" 2
                    }
                    if {![regexp {^\.subckt\s+[a-z0-9_]+(\s+[a-z0-9_\[\]<>:.#-]+)*(\s+[a-z_][a-z0-9_]*\s*=\s*[a-z0-9_.+*/(){}'<>!&|:?%^-]+)*$} $lt]} {
                        ::silt::util::fail "netlist line $n: this .subckt line is not of the allowed form (name, pins, name=value defaults)" 2
                    }
                }
                .ends {
                    if {$sub eq ""} { ::silt::util::fail "netlist line $n: .ends without .subckt" 2 }
                    set sub ""
                }
                .param {
                    if {$sub eq ""} { ::silt::util::fail "netlist line $n: '.param' outside the cell's subcircuit is not allowed ($why)" 2 }
                    if {![regexp {^\.param(\s+[a-z_][a-z0-9_]*\s*=\s*[a-z0-9_.+*/(){}'<>!&|:?%^-]+)+$} $lt]} {
                        ::silt::util::fail "netlist line $n: a .param may only set names to numbers or expressions here" 2
                    }
                }
                default { ::silt::util::fail "netlist line $n: '$kw' is not allowed in a cell netlist ($why)" 2 }
            }
            continue
        }
        if {$sub eq ""} { ::silt::util::fail "netlist line $n: '[string range $t 0 39]' outside the cell's subcircuit is not allowed ($why)" 2 }
        if {[string index $lt 0] ni {r c l k m x d q j v i e f g h b}} {
            ::silt::util::fail "netlist line $n: element '[lindex $t 0]' is not of an allowed kind (R C L K M X D Q J V I E F G H B)" 2
        }
        if {![regexp {^[A-Za-z0-9_.,=+*/(){}'<>!&|:?#%@\[\] \t-]+$} $t]} {
            ::silt::util::fail "netlist line $n: element [lindex $t 0] holds characters a circuit element does not need (quotes, \$, ;, \\ or control characters)" 2
        }
    }
    if {$sub ne ""} { ::silt::util::fail "netlist: .subckt $sub has no .ends" 2 }
}

# check_pins: the cell has exactly the lab's pins. The benches connect by
# position, so a cell drawn with its pins in another order gets its .subckt
# line rewritten in the lab's order (the order of iopins is the drawing's business).
proc ::silt::lab::check_pins {net cell want} {
    set text [::silt::util::readfile $net]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\M(\[^\n\]*)$" $text -> rest]} {
        ::silt::util::fail "netlist has no .subckt $cell" 2
    }
    set have {}
    foreach p $rest { if {![string match *=* $p]} { lappend have [string tolower $p] } }
    set missing {}; set extra {}
    foreach p $want { if {$p ni $have} { lappend missing $p } }
    foreach p $have { if {$p ni $want} { lappend extra $p } }
    if {[llength $missing] || [llength $extra]} {
        ::silt::util::fail "$cell.sch pins are {$have}; the lab needs {$want}[expr {[llength $missing] ? " (missing: [join $missing {, }])" : ""}][expr {[llength $extra] ? " (unknown: [join $extra {, }])" : ""}]" 2
    }
    if {$have ne $want} {
        # pins are names inside the subcircuit: listing them in the lab's order changes nothing else
        regsub -line -nocase "^\\.subckt\\s+$cell\\M\[^\n\]*$" $text ".subckt $cell $want" text
        ::silt::util::writefile $net $text
    }
}

# check_devices: the benches read op-point values of named devices
# (@m.x1.xm1...), so the lab lists the instance names and models they need.
proc ::silt::lab::check_devices {net cell want} {
    set text "\n[::silt::util::readfile $net]"
    set head [format {\n\.subckt\s+%s\M[^\n]*\n(.*?)\n\.ends} $cell]
    if {![regexp -nocase $head $text -> body]} { return }
    foreach {name model} $want {
        if {![regexp -line -nocase [format {^x?%s\s.*\m(sky130_fd_pr__)?%s\M} $name $model] $body]} {
            ::silt::util::fail "$cell.sch needs a device named $name ($model): the benches read its operating point by that name" 2
        }
    }
}

# bare_pins: the pins (names, any case) that no device other than a
# capacitor touches anywhere in the netlist NET; instances of the cell SKIP
# itself (a wrapper) do not count.
proc ::silt::lab::bare_pins {net pins {skip {}}} {
    set text [string map [list "\n+" " "] [::silt::util::readfile $net]]
    set used {}
    foreach line [split $text \n] {
        set tok [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $tok] || [string index [lindex $tok 0] 0] in {* . c}} continue
        set model [lindex [lmap t $tok {expr {[string match *=* $t] ? [continue] : $t}}] end]
        if {$model eq [string tolower $skip]} continue
        foreach t [lrange $tok 1 end] { if {![string match *=* $t]} { dict set used $t 1 } }
    }
    set out {}
    foreach p $pins { if {![dict exists $used [string tolower $p]]} { lappend out $p } }
    return $out
}

# floating: nets of a subcircuit that touch one device pin only (and are not
# its pins): xschem names them net1, net2... A floating node makes the
# operating point singular; say so in one line instead of timing out.
# Results: list of {subckt net element}.
proc ::silt::lab::floating {net} {
    set text [string map [list "\n+" " "] [::silt::util::readfile $net]]
    set out {}
    set sub ""
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] in {* ;}} continue
        set tok [regexp -all -inline {\S+} $t]
        set kw [string tolower [lindex $tok 0]]
        if {$kw eq ".subckt"} {
            set sub [lindex $tok 1]; set pins {}
            foreach p [lrange $tok 2 end] { if {![string match *=* $p]} { lappend pins [string tolower $p] } }
            array unset use; array unset who
            continue
        }
        if {$kw eq ".ends"} {
            foreach n [array names use] {
                if {$use($n) == 1 && $n ni $pins && $n ni {0 gnd}} { lappend out [list $sub $n $who($n)] }
            }
            set sub ""
            continue
        }
        if {$sub eq "" || [string index $kw 0] eq "."} continue
        set nodes {}
        foreach x [lrange $tok 1 end] { if {[string match *=* $x]} break; lappend nodes $x }
        switch -- [string index $kw 0] {
            x { set nodes [lrange $nodes 0 end-1] }
            m { set nodes [lrange $nodes 0 3] }
            q { set nodes [lrange $nodes 0 2] }
            default { set nodes [lrange $nodes 0 1] }
        }
        foreach n $nodes {
            set n [string tolower $n]
            incr use($n)
            set who($n) [lindex $tok 0]
        }
    }
    return $out
}

# prepare: the submission SUB copied into BASE/src and turned into the DUT
# netlist the benches include (xschem, or the lab's layout flow), checked.
# Results: dict {src net flowres bare}.
proc ::silt::lab::prepare {desc sub base} {
    set n [dict get $desc n]
    # work on a copy: the student's folder is never written, and every tool
    # reads the copy (links refused, only regular files)
    set src [file join $base src]
    file delete -force $src
    ::silt::util::copy_submission $sub $src
    set cell [dict get $desc cell]
    set flowres {}
    set bare {}
    if {[dict exists $desc flow]} {
        # a layout lab: the lab's own sign-off flow (grader code, not the
        # student's) turns the submission into an extracted netlist and measures
        ::silt::util::progress "lab $n: layout flow (Magic, DRC, LVS, extraction)"
        set flowres [run_flow $desc $src [file join $base flow]]
        set net [dict get $flowres dut]
        # a pin on no device (an empty or unwired layout): benches would
        # measure a bare current source, so they are not run; no netlist at
        # all (the drawing script stopped): none is run, the rows FAIL
        if {$net eq ""} {
            set bare [dict get [dict merge {pins {}} $desc] pins]
        } else {
            set bare [bare_pins $net [dict get [dict merge {pins {}} $desc] pins] $cell]
        }
    } elseif {$cell ne ""} {
        set net [cell_netlist $desc $src $cell [file join $base netlist]]
    }
    if {[dict exists $desc parts] && !([dict exists $desc flow] && $net eq "")} {
        # cells of other labs the benches instantiate beside (or instead of)
        # this lab's cell (not when the layout flow gave no netlist: the rows FAIL)
        set net [parts_netlist $desc $src $base [expr {[info exists net] ? $net : ""}]]
    }
    # the kit's intended pad-diode rs (lib/silt/kit.tcl), in the DUT as in the benches
    if {$net ne ""} { ::silt::kit::fix_file $net }
    return [dict create src $src net $net flowres $flowres bare $bare params [dict merge [dict get $desc params] [inputs $desc $src]]]
}
# cell_netlist: netlist CELL of the folder SRC (a copy) into OUT and check it
# against the lab's pins and devices. Results: the netlist's path.
proc ::silt::lab::cell_netlist {desc src cell out} {
    ::silt::util::progress "lab [dict get $desc n]: netlisting $cell.sch"
    set net [::silt::bench::dut_netlist $src $cell $out]
    if {[dict exists $desc pins]} { check_pins $net $cell [dict get $desc pins] }
    if {[dict exists $desc devices]} { check_devices $net $cell [dict get $desc devices] }
    set fl [floating $net]
    if {[llength $fl]} {
        lassign [lindex $fl 0] s n e
        ::silt::util::fail "floating net '$n' in $s: only $e connects to it (unconnected pin in the schematic?)" 2
    }
    return $net
}

# parts_netlist: lab.tcl `parts {CELL FROM ...}`: other labs' cells the
# benches instantiate, joined with NET (this lab's own cell, if any) into one
# DUT file. FROM is a lab number N (lab 6: the student's own CELL.sch when the
# submission holds it, else lab N's reference) or {lab N from ref} (always
# lab N's reference, as lab 4's and lab 5's system benches grade the student's
# network with the reference LNA). A reference is taken as it stands
# (labs/labN/ref: it follows the reference when that changes); each cell is
# checked as lab N checks it; a .subckt defined twice (a spiral used by two
# parts) is kept once if identical.
# Results: path of the joined netlist.
proc ::silt::lab::parts_netlist {desc src base net} {
    set text [expr {$net ne "" ? [::silt::util::readfile $net] : ""}]
    set where {}
    foreach {cell spec} [dict get $desc parts] {
        set spec [expr {[string is integer -strict $spec] ? [dict create lab $spec] : $spec}]
        set spec [dict merge {from own} $spec]
        if {[dict get $spec from] ni {own ref}} { ::silt::util::fail "labs/lab[dict get $desc n]/lab.tcl: parts $cell: from is own or ref, not '[dict get $spec from]'" 1 }
        set lab [dict get $spec lab]
        set pd [load $lab]
        if {[dict get $spec from] eq "own" && [file exists [file join $src $cell.sch]]} {
            set from $src
        } else {
            set from [file join $base part-lab$lab]
            file delete -force $from
            ::silt::util::copy_tree [file join [dict get $pd dir] ref] $from
        }
        lappend where "$cell from [expr {$from eq $src ? "the submission" : "lab $lab's reference"}]"
        set pn [cell_netlist $pd $from $cell [file join $base netlist-$cell]]
        append text \n [::silt::util::readfile $pn]
    }
    set out [file join $base netlist parts.spice]
    file mkdir [file dirname $out]
    ::silt::util::writefile $out "* [join $where {; }]\n[dedup_subckts $text]"
    return $out
}

# dedup_subckts: TEXT with every repeated .subckt block dropped when it is
# identical to the first; a different block under the same name is an error.
proc ::silt::lab::dedup_subckts {text} {
    set out {}; set seen {}; set name ""; set block {}
    foreach line [split $text \n] {
        if {$name eq "" && [regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set name [string tolower $name]; set block [list $line]; continue }
        if {$name eq ""} { lappend out $line; continue }
        lappend block $line
        if {[regexp -nocase {^\.ends\M} $line]} {
            set b [join $block \n]
            if {![dict exists $seen $name]} {
                dict set seen $name $b
                lappend out $b
            } elseif {[dict get $seen $name] ne $b} {
                ::silt::util::fail "two parts define subcircuit $name differently" 1
            }
            set name ""
        }
    }
    return [join $out \n]
}

# inputs: lab.tcl `inputs {file F names {NAME {lo hi} ...}}`: bench
# parameters the student chooses (lab 6: the monitor bias), read from the
# submission's F (a Tcl dict, data only) and checked to be numbers in range.
# Results: dict NAME value (empty when the lab has no inputs).
proc ::silt::lab::inputs {desc src} {
    if {![dict exists $desc inputs]} { return {} }
    set f [dict get $desc inputs file]
    set path [file join $src $f]
    if {![file readable $path]} { ::silt::util::fail "missing $f in the submission" 1 }
    set d [::silt::util::read_dict $path]
    if {[catch {dict size $d}]} { ::silt::util::fail "$f is not a Tcl dict (NAME value ...)" 1 }
    set out {}
    dict for {name range} [dict get $desc inputs names] {
        lassign $range lo hi
        if {![dict exists $d $name]} { ::silt::util::fail "$f has no $name" 1 }
        set v [dict get $d $name]
        if {![string is double -strict $v] || $v < $lo || $v > $hi} {
            ::silt::util::fail "$f: $name = '$v' is not a number from $lo to $hi" 1
        }
        dict set out $name $v
    }
    return $out
}

# run_analysis: lab.tcl `analysis {script F proc P}`: the lab's own Tcl
# (grader code) turns the bench results into measures, e.g. lab 6's fit of
# the student's Monte Carlo analysis against the grader's. P is called as
# `P -runs RUNS -src SRC -params PARAMS -out DIR` and returns a dict
# bench/corner -> {measures {name value ...} notes {name text ...}}; rows
# whose bench/corner it names are read from it.
proc ::silt::lab::run_analysis {desc src runs params out} {
    if {![dict exists $desc analysis]} { return {} }
    set a [dict get $desc analysis]
    set script [file join [dict get $desc dir] [dict get $a script]]
    if {![file readable $script]} { ::silt::util::fail "lab [dict get $desc n] analysis script missing: $script" 1 }
    namespace eval :: [list source $script]
    file mkdir $out
    return [[dict get $a proc] -runs $runs -src $src -params $params -out $out]
}

# deck: the deck the grader runs for BENCH at CORNER on submission SUB, in
# its own folder (with .spiceinit and a copy of the DUT netlist) to run by
# hand. Results: the folder.
proc ::silt::lab::deck {n sub bench corner} {
    set desc [load $n]
    if {![dict exists $desc benches $bench]} { ::silt::util::fail "lab $n has no bench '$bench' (benches: [join [dict keys [dict get $desc benches]] {, }])" }
    set corners [dict get $desc benches $bench corners]
    if {$corner ni $corners} { ::silt::util::fail "bench $bench runs at [join $corners {, }], not '$corner'" }
    check_submission $desc $sub
    set sub [file normalize $sub]
    set key [::silt::util::path_key $sub]
    set base [::silt::util::build_dir grade lab$n $key]
    set out [::silt::util::build_dir deck lab$n $key $bench-$corner]
    ::silt::util::with_lock $base {
        set dut [prepare $desc $sub $base]
        if {[dict get $dut net] eq ""} { ::silt::util::fail "the layout flow produced no extracted netlist (see [dict get $dut flowres log])" 1 }
        file delete -force $out
        file mkdir $out
        set net [file join $out [file tail [dict get $dut net]]]
        file copy -force [dict get $dut net] $net
        set params [dict merge {TEMP 27 VDD 1.2} [dict get $dut params]]
    }
    set tf [file join [dict get $desc dir] [dict get $desc benches $bench template]]
    set vals [dict merge $params [dict create LIB [::silt::util::kitfile libs.tech/combined/sky130.lib.spice] \
        CORNER $corner DUT $net RUNDIR $out]]
    ::silt::bench::prepare $out [::silt::bench::fill [::silt::util::readfile $tf] $vals] 0
    return $out
}

# grade: run the lab's benches on a submission folder and judge the spec rows.
# Arguments: n, sub (folder), ?tag? (build sub-folder name), ?only? (grade only
# these corners: the tests use it for cases whose verdicts are stated at tt).
# ?mode? (pvt/mc flags), ?benches? (run only these benches and grade only
# their rows, with the layout flow and checks: "all", or a list from
# ::silt::lab::benches_for; faults and test cases name the rows they judge).
# Results: dict {rows {row dicts with corner value verdict} runs {id result} lab n dut path}
proc ::silt::lab::grade {n sub {tag {}} {only {}} {mode {}} {benches all}} {
    set desc [load $n]
    # SILT_CORNERS=tt (a quick look, and cheap tests through the CLI)
    if {![llength $only] && [info exists ::env(SILT_CORNERS)]} { set only $::env(SILT_CORNERS) }
    check_submission $desc $sub
    set sub [file normalize $sub]
    # the run folder: a plain name with a hash of the absolute path (two
    # students' lab1 folders never share one; the path itself never reaches
    # a deck, a script or a shell), one grade of it at a time
    set tag [expr {$tag eq "" ? [::silt::util::path_key $sub] : [::silt::util::plain $tag]}]
    set base [::silt::util::build_dir grade lab$n $tag]
    ::silt::util::with_lock $base [list ::silt::lab::grade_in $desc $sub $base $only $mode $benches]
}

# benches_for: the benches of lab DESC whose measures the rows IDS (spec ids,
# or id/corner) read. Rows of the layout flow or of a check need no bench;
# a row of the lab's analysis (lab 6) reads every run: "all".
proc ::silt::lab::benches_for {desc ids} {
    set n [dict get $desc n]
    set need {}
    set flow [expr {[dict exists $desc flow] ? [dict get $desc flow bench] : ""}]
    foreach r [::silt::spec::for_lab [::silt::spec::load] $n] {
        if {[lsearch -exact [lmap i $ids {lindex [split $i /] 0}] [dict get $r id]] < 0} continue
        set b [dict get $r bench]
        if {$b eq "check" || $b eq $flow} continue
        if {![dict exists $desc benches $b]} { return all }
        lappend need $b
    }
    return [lsort -unique $need]
}

# grade_in: grade (above) inside its run folder BASE, lock held.
proc ::silt::lab::grade_in {desc sub base only {mode {}} {benches all}} {
    set n [dict get $desc n]
    set t0 [clock milliseconds]
    set dut [prepare $desc $sub $base]
    dict with dut {}
    set rows [::silt::spec::for_lab [::silt::spec::load] $n]
    set jobs {}
    set lib [::silt::util::kitfile libs.tech/combined/sky130.lib.spice]
    # benches run at 27 C and VDD 1.2 V unless the PVT grid sets them
    set params [dict merge {TEMP 27 VDD 1.2} $params]
    if {[llength $mode]} { return [::silt::pvt::grade $desc $mode $net $base $rows $lib $params] }
    dict for {bname b} [dict get $desc benches] {
        if {$benches ne "all" && $bname ni $benches} continue
        set tf [file join [dict get $desc dir] [dict get $b template]]
        if {![file readable $tf]} { ::silt::util::fail "lab $n bench template missing: $tf" 1 }
        set tpl [::silt::util::readfile $tf]
        set corners [dict get $b corners]
        if {[llength $only]} { set corners [lmap c $corners {expr {$c in $only ? $c : [continue]}}] }
        foreach corner $corners {
            set rundir [file join $base run $bname-$corner]
            set vals [dict merge $params [dict create LIB $lib CORNER $corner DUT $net RUNDIR $rundir]]
            ::silt::bench::prepare $rundir [::silt::bench::fill $tpl $vals]
            lappend jobs [dict create id $bname/$corner rundir $rundir see $base timeout [bench_limit $desc $bname]]
        }
    }
    if {[dict exists $desc flow] && [llength $bare]} { set jobs {} }
    set runs [::silt::bench::run $jobs -progress [list ::silt::lab::progress $n $t0]]
    set checks [run_checks $desc $src]
    set an [run_analysis $desc $src $runs $params [file join $base analysis]]
    set out {}
    foreach r $rows {
        foreach corner [dict get $r corners] {
            if {[llength $only] && $corner ni $only && $corner ne "-"} continue
            if {$benches ne "all" && [dict exists $desc benches [dict get $r bench]] && [dict get $r bench] ni $benches} continue
            set id [dict get $r bench]/$corner
            set value missing
            set note ""
            if {[dict get $r bench] eq "check"} {
                lassign [dict get $checks [dict get $r meas]] value note
            } elseif {[dict exists $desc flow] && [dict get $r bench] eq [dict get $desc flow bench]} {
                if {[dict exists $flowres measures [dict get $r meas]]} {
                    set value [dict get $flowres measures [dict get $r meas]]
                } else {
                    set note "the layout flow gave no [dict get $r meas] ([dict get $flowres log])"
                }
            } elseif {[dict exists $an $id]} {
                if {[dict exists $an $id measures [dict get $r meas]]} {
                    set value [dict get $an $id measures [dict get $r meas]]
                }
                if {[dict exists $an $id notes [dict get $r meas]]} {
                    set note [dict get $an $id notes [dict get $r meas]]
                } elseif {$value eq "missing"} {
                    set note "the analysis gave no [dict get $r meas]"
                }
            } elseif {![dict exists $runs $id] && [dict exists $desc flow] && [llength $bare]} {
                set why [expr {[dict exists $flowres layout_error] ? ": drawing stopped: [dict get $flowres layout_error]" : ""}]
                set note [expr {$net eq "" ? "benches not run: the layout flow produced no extracted netlist$why (see [dict get $flowres log])" \
                    : "benches not run: [join $bare {, }] on no device in the extracted cell"}]
            } elseif {![dict exists $runs $id]} {
                set note "bench [dict get $r bench] not run at $corner"
            } else {
                set res [dict get $runs $id]
                if {[dict get $res timeout]} {
                    set note [timeout_note $desc [dict get $r bench] $corner $res]
                } elseif {[dict exists $res measures [dict get $r meas]]} {
                    set value [dict get $res measures [dict get $r meas]]
                    if {$value eq "nan"} { set note "ngspice gave nan: [dict get $res log]" }
                } elseif {![dict get $res complete]} {
                    set e [lindex [dict get $res errors] 0]
                    set note "bench did not finish[expr {$e ne "" ? ": $e" : ""}] ([dict get $res log])"
                } else {
                    set note "measure [dict get $r meas] not computed ([dict get $res log])"
                }
            }
            set row $r
            dict set row corner $corner
            dict set row value $value
            dict set row verdict [::silt::spec::judge $r $value]
            dict set row note $note
            lappend out $row
        }
    }
    return [dict create lab $n rows $out runs $runs dut $net title [dict get $desc title] base $base]
}

# progress: one stderr line per finished bench run (bench, corner, elapsed).
proc ::silt::lab::progress {n t0 id seconds k total status} {
    lassign [split $id /] bench corner
    ::silt::util::progress [format "lab %s: %-12s %-3s %-9s %6.1f s  (%d/%d, %.0f s since start)" \
        $n $bench $corner $status $seconds $k $total [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# ref_seconds: the reference's own run time of a bench at one corner, in s:
# lab.tcl's bench entry `ref_s`, else lib/silt/ref_seconds.tsv (lab bench
# seconds), else "" (unknown).
proc ::silt::lab::ref_seconds {desc bench} {
    if {[dict exists $desc benches $bench ref_s]} { return [dict get $desc benches $bench ref_s] }
    variable ref_table
    if {![info exists ref_table]} {
        set ref_table {}
        set f [file join $::silt::libdir ref_seconds.tsv]
        if {[file exists $f]} {
            foreach l [split [::silt::util::readfile $f] \n] {
                if {[regexp {^\s*(#|$)} $l]} continue
                lassign [split $l \t] lab b sec
                dict set ref_table $lab/$b $sec
            }
        }
    }
    if {[dict exists $ref_table [dict get $desc n]/$bench]} { return [dict get $ref_table [dict get $desc n]/$bench] }
    return ""
}

# bench_limit: the wall-time limit of one bench run: 5x the reference's own
# time, at least 30 s (a loaded 2-core CI machine runs 2-3x slower than the
# machine that measured it); 300 s when the reference time is unknown. A
# bench entry's `limit_s` sets it instead, where a legal but weaker design
# runs far longer than the reference (lab.tcl says why).
proc ::silt::lab::bench_limit {desc bench} {
    if {[dict exists $desc benches $bench limit_s]} { return [dict get $desc benches $bench limit_s] }
    set r [ref_seconds $desc $bench]
    if {$r eq ""} { return $::silt::bench::timeout_s }
    expr {max(30, int(ceil(5 * $r)))}
}

# timeout_note: the FAIL note of a bench stopped at its limit: which bench,
# which corner, and the likely cause read from its log.
proc ::silt::lab::timeout_note {desc bench corner res} {
    set r [ref_seconds $desc $bench]
    set lim [dict get $res limit_s]
    if {[dict exists $desc benches $bench limit_s]} {
        set why "${lim} s, the bench's own limit; the reference takes $r s"
    } else {
        set why [expr {$r ne "" ? "${lim} s, 5x the reference's $r s" : "${lim} s"}]
    }
    set errs [join [dict get $res errors] \n]
    if {[regexp -nocase {timestep too small} $errs]} {
        set cause "the transient cannot converge (timestep too small): a node with no DC path, or an element value far off its range"
    } elseif {[regexp -nocase {gmin stepping|source stepping|singular} $errs]} {
        set cause "no operating point: a floating node, a loop of ideal sources, or a device connected the wrong way"
    } else {
        set cause "the circuit simulates far slower than the reference: an element value orders of magnitude off (W, L, nf, m, C) or an oscillating loop"
    }
    return "bench $bench at $corner stopped at its time limit ($why); likely cause: $cause; run it by hand: silt deck [dict get $desc n] DIR $bench $corner ([dict get $res log])"
}

# run_flow: the lab's layout sign-off. lab.tcl: flow {script F proc P bench B}.
# P is called as `P -layout SRC -out DIR` and returns a dict with at least
# dut (extracted netlist, .subckt of the cell), measures {name value ...}, log.
# It runs in its own tclsh inside the sandbox (lib/silt/flowrun.tcl): the
# student's cell.tcl and params.tcl are code run by Magic. SRC is seen
# read-only, only OUT is writable; 600 s wall time.
# A flow that stops before it has a netlist FAILs every row through a missing dut.
proc ::silt::lab::run_flow {desc src out} {
    set f [dict get $desc flow]
    set script [file join [dict get $desc dir] [dict get $f script]]
    if {![file readable $script]} { ::silt::util::fail "lab [dict get $desc n] flow script missing: $script" 1 }
    file delete -force $out
    file mkdir $out
    set resf [file join $out flow_result.tcl]
    set log [file join $out flow_stdout.log]
    set st [::silt::util::run_sandboxed [list [info nameofexecutable] [file join $::silt::libdir flowrun.tcl] \
        $script [dict get $f proc] $src $out $resf] $log -rw [list $out] -ro [list $src] -time 600 -cpu 1200 -mem 4096 -fsize 512]
    if {$st in {124 137 152}} { ::silt::util::fail "layout flow stopped at its 600 s limit (see $log): a cell.tcl that loops or draws far too much" 1 }
    if {![file exists $resf] || [catch {dict size [set res [::silt::util::readfile $resf]]}]} {
        ::silt::util::fail "layout flow stopped (exit $st) before its result: [lindex [split [string trim [::silt::util::readfile $log]] \n] end] (see $log)" 1
    }
    foreach k {dut measures log} {
        if {![dict exists $res $k]} { ::silt::util::fail "layout flow returned no '$k'" 1 }
    }
    # no extracted netlist (the drawing script stopped): dut "", the grade
    # FAILs the bench rows with that note and grades what the flow measured
    if {![file readable [dict get $res dut]]} { dict set res dut ""; return $res }
    # Magic writes the extracted elements in a different order from run to
    # run: sorted, the same layout gives the same deck and the same table
    sort_netlist [dict get $res dut]
    # a flow may give lines for the reader (lab 5: R of each wiring path)
    if {[dict exists $res report]} { foreach l [dict get $res report] { puts $l } }
    return $res
}

# sort_netlist: the element lines of every .subckt of file F in sorted order
# (each with its + continuation lines); everything else stays in place.
proc ::silt::lab::sort_netlist {f} {
    set out {}; set body {}; set in 0
    set lines [split [::silt::util::readfile $f] \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        while {$i + 1 < [llength $lines] && [string index [lindex $lines $i+1] 0] eq "+"} { incr i; append l \n [lindex $lines $i] }
        set kw [string tolower [lindex [regexp -inline {^\S*} $l] 0]]
        if {$kw eq ".subckt"} { lappend out $l; set in 1; set body {}; continue }
        if {$in && $kw eq ".ends"} { lappend out {*}[lsort $body] $l; set in 0; continue }
        if {$in && $kw ne "" && [string index $kw 0] ni {* .}} { lappend body $l } else { lappend out $l }
    }
    if {$in} { lappend out {*}[lsort $body] }
    ::silt::util::writefile $f [join $out \n]
}

# run_checks: the lab's Tcl answers (e.g. lab 4's Table I), each run in a safe
# interpreter inside its own sandboxed tclsh (::silt::util::tcl_calls: 10 s,
# 256 MB, 4096 characters of result): a student's script can compute, not act,
# and a runaway one stops in one line.
# Results: dict measure -> {value note}; value = largest relative error in %.
proc ::silt::lab::run_checks {desc src} {
    set out {}
    dict for {meas c} [dict get [dict merge {checks {}} $desc] checks] {
        set f [file join $src [dict get $c script]]
        if {![file readable $f]} { dict set out $meas [list missing "missing [dict get $c script]"]; continue }
        set r [::silt::util::tcl_calls $f [list [dict get $c call]] -time [dict get [dict merge {time_s 10} $c] time_s]]
        lassign [dict get $r load] rc got
        if {!$rc} { lassign [lindex [dict get $r results] 0] rc got }
        if {$rc} { dict set out $meas [list missing "[dict get $c script]: [lindex [split $got \n] 0]"]; continue }
        set exp [dict get $c expect]
        if {[llength $got] != [llength $exp]} {
            dict set out $meas [list missing "[dict get $c call] returned [llength $got] values, expected [llength $exp]"]; continue
        }
        set worst 0.0; set note ""
        foreach g $got e $exp {
            if {![string is double -strict $g] || [string match -nocase *nan* $g]} { set worst missing; set note "[dict get $c call] returned '$g', not a number"; break }
            set err [expr {abs($g - $e) / abs($e) * 100.0}]
            if {$err > $worst} { set worst $err; set note "worst: $g against $e" }
        }
        dict set out $meas [list $worst $note]
    }
    return $out
}

# patch: DEST = a copy of lab N's reference with EDITS applied; an edit is a
# dict {file F map {from to ...}} and every `from' must occur exactly once in
# F (so a stale edit stops loudly instead of testing the reference). WHO names
# the caller in the error. Faults and test cases are made this way.
proc ::silt::lab::patch {n edits dest who {with {}}} {
    set desc [load $n]
    file delete -force $dest
    file mkdir $dest
    ::silt::util::copy_tree [file join [dict get $desc dir] ref] $dest
    # WITH: labs whose reference is copied in too (a submission that brings
    # its own part, lab.tcl `parts`), so that an edit can break that part
    foreach m $with { ::silt::util::copy_tree [file join [dict get [load $m] dir] ref] $dest }
    foreach e $edits {
        set target [file join $dest [dict get $e file]]
        if {![file exists $target]} { ::silt::util::fail "$who: the reference has no [dict get $e file]" 1 }
        set text [::silt::util::readfile $target]
        foreach {from to} [dict get $e map] {
            set hits [regexp -all -- [string map {\\ \\\\ . \\. * \\* + \\+ ? \\? ( \\( ) \\) [ \\[ ] \\] \{ \\\{ \} \\\} ^ \\^ $ \\$ | \\|} $from] $text]
            if {$hits != 1} { ::silt::util::fail "$who: '$from' occurs $hits times in [dict get $e file], expected once" 1 }
        }
        ::silt::util::writefile $target [string map [dict get $e map] $text]
    }
    return $dest
}

# case: a test case folder holding case.tcl (a dict: why TEXT, edits {EDIT ...})
# is the reference with those edits, written under the build folder; any other
# folder is used as it is.
proc ::silt::lab::case {n dir} {
    set cf [file join $dir case.tcl]
    if {![file exists $cf]} { return $dir }
    set c [dict merge {with {}} [::silt::util::read_dict $cf]]
    return [patch $n [dict get $c edits] [::silt::util::build_dir case lab$n-[file tail $dir]] "case [file tail $dir]" [dict get $c with]]
}

# fault: copy the reference, apply the fault's text map, grade, check expected FAILs.
# Results: dict {grade G expected {rows} caught {rows} escaped {rows}}
proc ::silt::lab::fault {n name} {
    set desc [load $n]
    if {![dict exists $desc faults $name]} {
        set known [dict keys [dict get $desc faults]]
        ::silt::util::fail "lab $n has no fault '$name'[expr {[llength $known] ? " (faults: [join $known {, }])" : " (no faults defined)"}]"
    }
    set f [dict get $desc faults $name]
    set copy [::silt::util::build_dir fault lab$n-[::silt::util::plain $name]]
    # a fault names the corners that show it (default: every corner)
    set only [dict get [dict merge {corners {}} $f] corners]
    # and is graded on the benches its rows come from (a layout fault on the
    # layout flow alone)
    set benches [benches_for $desc [dict get $f expect_fail]]
    # two runs of the same fault at once would write the same copy: one at a time
    set g [::silt::util::with_lock $copy {
        patch $n [list [dict create file [dict get $f file] map [dict get $f map]]] $copy "fault $name"
        grade $n $copy fault-$name $only {} $benches
    }]
    set failed {}
    foreach r [dict get $g rows] {
        if {[dict get $r verdict] eq "FAIL"} { lappend failed [dict get $r id] }
    }
    set failed [lsort -unique $failed]
    set caught {}; set escaped {}
    foreach e [dict get $f expect_fail] {
        if {$e in $failed} { lappend caught $e } else { lappend escaped $e }
    }
    return [dict create grade $g expected [dict get $f expect_fail] caught $caught escaped $escaped failed $failed corners $only benches $benches]
}

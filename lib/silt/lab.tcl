# lab: what a lab is (labs/labN/lab.tcl), and grading a submission of it.
namespace eval ::silt::lab {}

# dir: the folder of lab n. Results: path, or an error for an unknown lab.
proc ::silt::lab::dir {n} {
    if {![string is integer -strict $n] || $n < 1} { ::silt::util::fail "lab number must be a whole number from 1 to 6, not '$n'" }
    set d [file join $::silt::root labs lab$n]
    if {$n > 6} { ::silt::util::fail "there is no lab $n: the course has labs 1 to 6" }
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
    dict set desc n $n
    dict set desc dir $d
    return $desc
}

# check_submission: the folder exists and holds the lab's files.
proc ::silt::lab::check_submission {desc sub} {
    if {![file isdirectory $sub]} { ::silt::util::fail "no such folder: $sub" }
    if {![file readable $sub] || ![file executable $sub]} { ::silt::util::fail "cannot read folder: $sub" }
    foreach f [concat [list [dict get $desc cell].sch] [dict get $desc files]] {
        if {![file readable [file join $sub $f]]} {
            ::silt::util::fail "missing [file join $sub $f] (lab [dict get $desc n] needs: [join [lsort -unique [concat [list [dict get $desc cell].sch] [dict get $desc files]]] {, }])"
        }
    }
}

# hostile: refuse a netlist that could act beyond describing a circuit.
# A student netlist is included into our decks; ngspice would run its control code.
proc ::silt::lab::check_netlist {net} {
    set n 0
    foreach line [split [::silt::util::readfile $net] \n] {
        incr n
        set t [string tolower [string trim $line]]
        if {[regexp {^\.(control|endc|include|inc|lib|exec|shell|option|options|temp|save|print|probe|tran|ac|dc|op|noise|sp|meas|measure)\M} $t kw]} {
            ::silt::util::fail "netlist line $n: '$kw' is not allowed in a cell netlist (benches own analyses and includes)" 1
        }
    }
}

# check_pins: the cell has exactly the lab's pins. The benches connect by
# position, so a cell drawn with its pins in another order gets its .subckt
# line rewritten in the lab's order (the order of iopins is the drawing's business).
proc ::silt::lab::check_pins {net cell want} {
    set text [::silt::util::readfile $net]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\M(\[^\n\]*)$" $text -> rest]} {
        ::silt::util::fail "netlist has no .subckt $cell" 1
    }
    set have {}
    foreach p $rest { if {![string match *=* $p]} { lappend have [string tolower $p] } }
    set missing {}; set extra {}
    foreach p $want { if {$p ni $have} { lappend missing $p } }
    foreach p $have { if {$p ni $want} { lappend extra $p } }
    if {[llength $missing] || [llength $extra]} {
        ::silt::util::fail "$cell.sch pins are {$have}; the lab needs {$want}[expr {[llength $missing] ? " (missing: [join $missing {, }])" : ""}][expr {[llength $extra] ? " (unknown: [join $extra {, }])" : ""}]" 1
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
            ::silt::util::fail "$cell.sch needs a device named $name ($model): the benches read its operating point by that name" 1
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

# grade: run the lab's benches on a submission folder and judge the spec rows.
# Arguments: n, sub (folder), ?tag? (build sub-folder name), ?only? (grade only
# these corners: the tests use it for cases whose verdicts are stated at tt).
# Results: dict {rows {row dicts with corner value verdict} runs {id result} lab n dut path}
proc ::silt::lab::grade {n sub {tag {}} {only {}}} {
    set desc [load $n]
    check_submission $desc $sub
    set sub [file normalize $sub]
    if {$tag eq ""} { set tag [file tail $sub] }
    set base [::silt::util::build_dir grade lab$n $tag]
    # work on a copy: the student's folder is never written
    set src [file join $base src]
    file delete -force $src
    file mkdir $src
    ::silt::util::copy_tree $sub $src
    set cell [dict get $desc cell]
    set flowres {}
    if {[dict exists $desc flow]} {
        # a layout lab: the lab's own sign-off flow (grader code, not the
        # student's) turns the submission into an extracted netlist and measures
        set flowres [run_flow $desc $src [file join $base flow]]
        set net [dict get $flowres dut]
        # a pin on no device (an empty or unwired layout): benches would
        # measure a bare current source, so they are not run
        set bare [bare_pins $net [dict get [dict merge {pins {}} $desc] pins] $cell]
    } else {
        set net [::silt::bench::dut_netlist $src $cell [file join $base netlist]]
        check_netlist $net
        if {[dict exists $desc pins]} { check_pins $net $cell [dict get $desc pins] }
        if {[dict exists $desc devices]} { check_devices $net $cell [dict get $desc devices] }
        set fl [floating $net]
        if {[llength $fl]} {
            lassign [lindex $fl 0] s n e
            ::silt::util::fail "floating net '$n' in $s: only $e connects to it (unconnected pin in the schematic?)" 1
        }
    }

    # the kit's intended pad-diode rs (lib/silt/kit.tcl), in the DUT as in the benches
    ::silt::kit::fix_file $net
    set rows [::silt::spec::for_lab [::silt::spec::load] $n]
    set jobs {}
    set lib [::silt::util::kitfile libs.tech/combined/sky130.lib.spice]
    dict for {bname b} [dict get $desc benches] {
        set tf [file join [dict get $desc dir] [dict get $b template]]
        if {![file readable $tf]} { ::silt::util::fail "lab $n bench template missing: $tf" 1 }
        set tpl [::silt::util::readfile $tf]
        set corners [dict get $b corners]
        if {[llength $only]} { set corners [lmap c $corners {expr {$c in $only ? $c : [continue]}}] }
        foreach corner $corners {
            set rundir [file join $base run $bname-$corner]
            set vals [dict merge [dict get $desc params] [dict create LIB $lib CORNER $corner DUT $net RUNDIR $rundir]]
            ::silt::bench::prepare $rundir [::silt::bench::fill $tpl $vals]
            lappend jobs [dict create id $bname/$corner rundir $rundir]
        }
    }
    if {[dict exists $desc flow] && [llength $bare]} { set jobs {} }
    set runs [::silt::bench::run $jobs]
    set checks [run_checks $desc $src]
    set out {}
    foreach r $rows {
        foreach corner [dict get $r corners] {
            if {[llength $only] && $corner ni $only && $corner ne "-"} continue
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
            } elseif {![dict exists $runs $id] && [dict exists $desc flow] && [llength $bare]} {
                set note "benches not run: [join $bare {, }] on no device in the extracted cell"
            } elseif {![dict exists $runs $id]} {
                set note "bench [dict get $r bench] not run at $corner"
            } else {
                set res [dict get $runs $id]
                if {[dict get $res timeout]} {
                    set note "timed out: [dict get $res log]"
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

# run_flow: the lab's layout sign-off. lab.tcl: flow {script F proc P bench B}.
# P is called as `P -layout SRC -out DIR` and returns a dict with at least
# dut (extracted netlist, .subckt of the cell), measures {name value ...}, log.
# A flow that stops before it has a netlist FAILs every row through a missing dut.
proc ::silt::lab::run_flow {desc src out} {
    set f [dict get $desc flow]
    set script [file join [dict get $desc dir] [dict get $f script]]
    if {![file readable $script]} { ::silt::util::fail "lab [dict get $desc n] flow script missing: $script" 1 }
    namespace eval :: [list source $script]
    file mkdir $out
    set res [[dict get $f proc] -layout $src -out $out]
    foreach k {dut measures log} {
        if {![dict exists $res $k]} { ::silt::util::fail "layout flow returned no '$k'" 1 }
    }
    if {![file readable [dict get $res dut]]} {
        ::silt::util::fail "layout flow produced no extracted netlist (see [dict get $res log])" 1
    }
    # a flow may give lines for the reader (lab 5: R of each wiring path)
    if {[dict exists $res report]} { foreach l [dict get $res report] { puts $l } }
    return $res
}

# run_checks: the lab's Tcl answers (e.g. lab 4's Table I), each run in a safe
# interpreter with a time limit: a student's script can compute, not act.
# Results: dict measure -> {value note}; value = largest relative error in %.
proc ::silt::lab::run_checks {desc src} {
    set out {}
    dict for {meas c} [dict get [dict merge {checks {}} $desc] checks] {
        set f [file join $src [dict get $c script]]
        if {![file readable $f]} { dict set out $meas [list missing "missing [dict get $c script]"]; continue }
        set i [interp create -safe]
        interp limit $i time -seconds [expr {[clock seconds] + 10}]
        set rc [catch {
            interp eval $i [::silt::util::readfile $f]
            interp eval $i [dict get $c call]
        } got]
        interp delete $i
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
proc ::silt::lab::patch {n edits dest who} {
    set desc [load $n]
    file delete -force $dest
    file mkdir $dest
    ::silt::util::copy_tree [file join [dict get $desc dir] ref] $dest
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
    set c [::silt::util::read_dict $cf]
    return [patch $n [dict get $c edits] [::silt::util::build_dir case lab$n-[file tail $dir]] "case [file tail $dir]"]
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
    set copy [::silt::util::build_dir fault lab$n-$name]
    patch $n [list [dict create file [dict get $f file] map [dict get $f map]]] $copy "fault $name"
    # a fault names the corners that show it (default: every corner)
    set only [dict get [dict merge {corners {}} $f] corners]
    set g [grade $n $copy fault-$name $only]
    set failed {}
    foreach r [dict get $g rows] {
        if {[dict get $r verdict] eq "FAIL"} { lappend failed [dict get $r id] }
    }
    set failed [lsort -unique $failed]
    set caught {}; set escaped {}
    foreach e [dict get $f expect_fail] {
        if {$e in $failed} { lappend caught $e } else { lappend escaped $e }
    }
    return [dict create grade $g expected [dict get $f expect_fail] caught $caught escaped $escaped failed $failed corners $only]
}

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

# grade: the grade table. One row per (spec row, corner): the value, the
# limit in force, the verdict and the brief's figure ("-": a row the brief
# does not set; the reason is in `silt spec`); last line counts.
# Results: {text passed failed}
proc ::silt::report::grade {g} {
    set lines {}
    lappend lines [format "%-14s %-6s %11s %-6s %-15s %-4s  %s" row corner value unit limit "" "brief's figure"]
    set p 0; set f 0
    foreach r [dict get $g rows] {
        set line [format "%-14s %-6s %11s %-6s %-15s %-4s  %s" \
            [dict get $r id] [dict get $r corner] [fmt [dict get $r value]] [dict get $r unit] \
            [::silt::spec::limit_text $r] [dict get $r verdict] [dict get $r brief]]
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

# ---------------------------------------------------------------------------
# The datasheet (`silt sheet`): docs/datasheet.md and docs/img/*.png.
# Table part (table): one line per (spec row, lab) over tt/ss/ff at 27 C and
# VDD 1.2 V, schematic against extracted, rows not met. Plots (plots): the
# benches in docs/plots/ run on the graded references' netlists; gnuplot draws.
namespace eval ::silt::report {
    # what a lab's figures are measured on
    variable views {1 "1 sch" 2 "2 sch" 4 "4 sch" 5 "5 ext" 6 "6 sch" 7 "7 ext"}
    variable view_text {
        1 "lab 1: pad diodes Dp1/Dn1 and the RC power clamp, no tank (xschem schematic)"
        2 "lab 2: the cascode LNA with the pad diodes on its input (schematic)"
        4 "lab 4: the ESD network with the LC tank in deep n-well (schematic)"
        5 "lab 5: the laid-out input cell, Magic C extraction with the wiring R by square counting (post-layout)"
        6 "lab 6: the system (lab-2 LNA behind lab 4's network) over the PVT grid and Monte Carlo (schematic)"
        7 "lab 7: the mixer core laid out, C extraction (post-layout), and the LNA + mixer cascade"
    }
}

proc ::silt::report::isnum {v} {
    expr {[string is double -strict $v] && ![string match -nocase *nan* $v] && ![string match -nocase *inf* $v]}
}

# sfmt: a sheet number, 4 significant digits (the table's resolution; the
# test's tolerance includes one unit of it).
# A row within 0.1 % of its limit (mu = 1.00004) gets 6 digits (digits 6).
proc ::silt::report::sfmt {v {digits 4}} {
    if {![isnum $v]} { return [expr {$v eq "" ? "-" : $v}] }
    if {$v == 0} { return 0 }
    if {abs($v) >= 1000} { return [format %.0f $v] }
    return [format %.${digits}g $v]
}

# margin: distance of a value inside its limit (negative: outside), in the row's unit.
proc ::silt::report::margin {r v} {
    set m {}
    if {[dict get $r lo] ne ""} { lappend m [expr {$v - [dict get $r lo]}] }
    if {[dict get $r hi] ne ""} { lappend m [expr {[dict get $r hi] - $v}] }
    return [tcl::mathfunc::min {*}$m]
}

# summarise: graded rows of one spec row in one lab (one per corner).
# Results: dict min typ max worst corner margin bad {corners failing} values {corner value}
proc ::silt::report::summarise {rows} {
    set vals {}; set by {}; set bad {}; set wc ""; set wm ""; set worst ""
    foreach r $rows {
        set c [dict get $r corner]; set v [dict get $r value]
        dict set by $c $v
        if {[dict get $r verdict] ne "PASS"} { lappend bad $c }
        if {![isnum $v]} {
            # a missing value is the worst corner there is
            set wc $c; set wm -Inf; set worst "no value"
            continue
        }
        lappend vals $v
        set m [margin $r $v]
        if {$wm eq "" || $m < $wm} { set wm $m; set wc $c; set worst $v }
    }
    set vals [lsort -real $vals]
    return [dict create min [lindex $vals 0] max [lindex $vals end] \
        typ [expr {[dict exists $by tt] ? [dict get $by tt] : ""}] \
        worst $worst corner $wc margin $wm bad $bad values $by]
}

# load_unmet: spec/unmet.tsv read by ::silt::spec::unmet (the one reader,
# with its checks), as the sheet shows it. Results: list of dicts
# id lab condition value limit why fix (condition: corner, temperature,
# supply, view).
proc ::silt::report::load_unmet {{file {}}} {
    set out {}
    foreach u [::silt::spec::unmet $file] {
        dict with u {
            lappend out [dict create id $id lab $lab condition "$corner, $temp_c C, $vdd_v V, $view" \
                value $measured limit $limit why $why fix $fix grade [dict exists $runs grade]]
        }
    }
    return $out
}

# stat: the PVT/Monte Carlo results of a row (stats: dict keyed "id:lab" or
# "id", each a dict with any of pvt_worst pvt_at mc_mean mc_sigma mc_min
# mc_yield mc_runs mc_seed). Results: that dict, or {}.
proc ::silt::report::stat {stats id lab} {
    foreach k [list $id:$lab $id] { if {[dict exists $stats $k]} { return [dict get $stats $k] } }
    return {}
}
proc ::silt::report::sget {s k} { expr {[dict exists $s $k] ? [dict get $s $k] : ""} }

# stat_cells: the sheet's five PVT/Monte Carlo cells of one row's stat dict:
# PVT worst (with its point), MC mean, sigma, min, yield ("-" where none).
proc ::silt::report::stat_cells {st} {
    set pvt [sfmt [sget $st pvt_worst]]
    if {[sget $st pvt_at] ne ""} { append pvt " ([sget $st pvt_at])" }
    set y [sget $st mc_yield]
    set ytxt [expr {[isnum $y] ? "[format %.1f [expr {$y*100.0}]] %" : "-"}]
    if {[isnum $y] && [sget $st mc_runs] ne ""} { append ytxt " of [sget $st mc_runs]" }
    list $pvt [sfmt [sget $st mc_mean]] [sfmt [sget $st mc_sigma]] [sfmt [sget $st mc_min]] $ytxt
}

# table: the table part of the sheet (markdown). Arguments: graded (list of
# ::silt::lab::grade results), stats (see stat), unmet (load_unmet).
proc ::silt::report::table {graded {stats {}} {unmet {}}} {
    variable views
    set spec [::silt::spec::load]
    # rows of each (id, lab), in the spec table's order
    set by {}
    # a value from a run whose log reports an error (an aborted transient
    # keeps the peak of the part it ran) is marked, not trusted silently
    set logerr {}
    foreach g $graded {
        foreach r [dict get $g rows] {
            dict lappend by [dict get $r id]:[dict get $g lab] $r
            set rid [expr {[dict exists $r bench] ? "[dict get $r bench]/[dict get $r corner]" : ""}]
            if {$rid eq "" || ![dict exists $g runs $rid errors]} continue
            # an analysis that stopped (a probe of an absent vector is not one)
            set e [lsearch -inline -regexp [dict get $g runs $rid errors] {Timestep too small|aborted|singular matrix|stepping failed}]
            if {$e ne ""} {
                dict set logerr [dict get $g lab]:$rid $e
                dict lappend logbad [dict get $r id]:[dict get $g lab] [dict get $r corner]
            }
        }
    }
    set L {}
    lappend L "| row | lab, view | unit | brief | limit | min | typ (tt) | max | worst corner | margin | result | PVT worst | MC mean | MC sigma | MC min | MC yield |"
    lappend L "|---|---|---|---|---|--:|--:|--:|---|--:|---|--:|--:|--:|--:|--:|"
    set failing {}
    foreach s $spec {
        set id [dict get $s id]
        foreach m [dict get $s measure] {
            set lab [lindex [split $m :] 0]
            if {![dict exists $by $id:$lab]} continue
            set rows [dict get $by $id:$lab]
            set S [summarise $rows]
            # the list's lines of the normal grade (tt/ss/ff, 27 C, 1.2 V): PVT and MC lines are the grid's
            set listed [lsearch -inline -all [lmap u $unmet {expr {[dict get $u id] eq $id && [dict get $u lab] eq $lab && [dict get [dict merge {grade 1} $u] grade] ? 1 : 0}}] 1]
            set bad [dict get $S bad]
            if {[llength $bad]} {
                lappend failing [list $id $lab $bad]
                set res [expr {[llength $listed] ? "**NOT MET** at [join $bad {, }]" : "**FAIL** at [join $bad {, }] (not in spec/unmet.tsv)"}]
            } else {
                set res [expr {[llength $listed] ? "PASS (still in spec/unmet.tsv)" : "PASS"}]
            }
            if {[info exists logbad] && [dict exists $logbad $id:$lab]} {
                append res "; bench log error at [join [dict get $logbad $id:$lab] {, }] (see below)"
            }
            set wc [dict get $S corner]
            set margin [dict get $S margin]
            set mtxt [expr {$margin eq "-Inf" || $margin eq "" ? "-" : [sfmt $margin]}]
            set lim [concat [dict get $s lo] [dict get $s hi]]
            set dg [expr {[isnum $margin] && $margin ne "-Inf" && abs($margin) < 1e-3*max(1e-30, abs([lindex $lim 0])) ? 6 : 4}]
            set brief [dict get $s brief]
            lappend L "| $id | [dict get $views $lab] | [dict get $s unit] | [string map {| /} $brief] | [::silt::spec::limit_text $s] | [sfmt [dict get $S min] $dg] | [sfmt [dict get $S typ] $dg] | [sfmt [dict get $S max] $dg] | $wc | $mtxt | $res | [join [stat_cells [stat $stats $id $lab]] { | }] |"
        }
    }
    # schematic (lab 4) against extracted (lab 5), corner by corner
    set X {}
    lappend X "| row | unit | corner | lab 4 schematic | lab 5 extracted | extracted - schematic | limit | note |"
    lappend X "|---|---|---|--:|--:|--:|---|---|"
    foreach s $spec {
        set id [dict get $s id]
        if {![dict exists $by $id:4] || ![dict exists $by $id:5]} continue
        set a [dict get [summarise [dict get $by $id:4]] values]
        set b [dict get [summarise [dict get $by $id:5]] values]
        foreach c [dict keys $a] {
            if {![dict exists $b $c]} continue
            set va [dict get $a $c]; set vb [dict get $b $c]
            set d [expr {[isnum $va] && [isnum $vb] ? [sfmt [expr {$vb - $va}]] : "-"}]
            set note {}
            foreach lab {4 5} {
                if {[info exists logbad] && [dict exists $logbad $id:$lab] && $c in [dict get $logbad $id:$lab]} { lappend note "lab $lab bench log error" }
            }
            lappend X "| $id | [dict get $s unit] | $c | [sfmt $va] | [sfmt $vb] | $d | [::silt::spec::limit_text $s] | [join $note {, }] |"
        }
    }
    # not met: spec/unmet.tsv, then any failing row it does not list
    set U {}
    if {[llength $unmet]} {
        lappend U "| row | lab | condition | measured | limit | why | fix |"
        lappend U "|---|---|---|---|---|---|---|"
        foreach u $unmet {
            lappend U "| [join [lmap k {id lab condition value limit why fix} {string map {| /} [dict get $u $k]}] { | }] |"
        }
    } else {
        lappend U "spec/unmet.tsv does not exist in this tree."
    }
    set extra {}
    foreach f $failing {
        lassign $f id lab bad
        if {![llength [lsearch -inline -all [lmap u $unmet {expr {[dict get $u id] eq $id && [dict get $u lab] eq $lab}}] 1]]} {
            lappend extra "- $id, lab $lab: fails at [join $bad {, }] and is not listed in spec/unmet.tsv"
        }
    }
    if {[llength $extra]} { lappend U "" "Failing in this run but not listed in spec/unmet.tsv:" "" {*}$extra }
    if {[dict size $logerr]} {
        lappend U "" "Bench runs whose ngspice log reports an error (their values are not to be trusted):" ""
        dict for {k e} $logerr { lassign [split $k :] lab rid; lappend U "- lab $lab $rid: `$e`" }
    }
    return [dict create figures [join $L \n] compare [join $X \n] unmet [join $U \n] failing $failing]
}

# numbers: the numbers of the figures and schematic-against-extracted tables
# of a sheet, keyed "row|view or corner|column". tests/sheet.test compares a
# committed sheet with a fresh table this way.
proc ::silt::report::numbers {md} {
    set out {}
    set head {}
    foreach line [split $md \n] {
        if {![string match |* $line]} { set head {}; continue }
        set cells [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
        if {[string match -* [lindex $cells 0]]} continue
        if {![llength $head]} { set head $cells; continue }
        set k [expr {"lab, view" in $head ? [lsearch $head "lab, view"] : [lsearch $head corner]}]
        if {$k < 0} continue
        set key "[lindex $cells 0]|[lindex $cells $k]"
        foreach h $head c $cells {
            if {$h ni {row unit "lab, view" corner} && [isnum $c]} { dict set out "$key|$h" $c }
        }
    }
    return $out
}

# from_runs: a lab's grade result rebuilt from a graded run folder BASE
# (build/.../grade/labN/ref: run/BENCH-CORNER/ngspice.log, flow/summary.txt,
# src/) without running anything: the sheet test reuses the runs of
# tests/labs.test this way. Verdicts as ::silt::lab::grade gives them.
# Results: the same dict as ::silt::lab::grade (lab rows dut base), or an
# error naming the first file missing.
proc ::silt::report::from_runs {n base} {
    set desc [::silt::lab::load $n]
    set runs {}
    dict for {bname b} [dict get $desc benches] {
        foreach corner [dict get $b corners] {
            set log [file join $base run $bname-$corner ngspice.log]
            if {![file readable $log]} { ::silt::util::fail "no graded run: $log" 1 }
            # the fields of a ::silt::bench::run result that a lab's analysis reads
            set res [::silt::measure::parse [::silt::util::readfile $log]]
            dict set res timeout 0
            dict set res rc 0
            dict set res log $log
            dict set res seconds 0
            dict set runs $bname/$corner $res
        }
    }
    set flowm {}
    if {[dict exists $desc flow]} {
        set sf [file join $base flow summary.txt]
        if {![file readable $sf]} { ::silt::util::fail "no layout flow summary: $sf" 1 }
        regexp -line {^measures = (.*)$} [::silt::util::readfile $sf] -> flowm
        set dut [file join $base flow dut.spice]
    } else {
        set dut [file join $base netlist [dict get $desc cell].spice]
    }
    set checks [::silt::lab::run_checks $desc [file join $base src]]
    # a lab whose rows come from its own analysis of the runs (lab 6): the
    # same analysis, on the same runs, with the submission's inputs
    set an {}
    if {[dict exists $desc analysis]} {
        set src [file join $base src]
        set params [dict merge [dict get $desc params] [::silt::lab::inputs $desc $src]]
        set an [::silt::lab::run_analysis $desc $src $runs $params [file join $base analysis-sheet]]
    }
    set out {}
    foreach r [::silt::spec::for_lab [::silt::spec::load] $n] {
        foreach corner [dict get $r corners] {
            set value missing
            if {[dict exists $an [dict get $r bench]/$corner measures [dict get $r meas]]} {
                set value [dict get $an [dict get $r bench]/$corner measures [dict get $r meas]]
            } elseif {[dict get $r bench] eq "check"} {
                set value [lindex [dict get $checks [dict get $r meas]] 0]
            } elseif {[dict exists $desc flow] && [dict get $r bench] eq [dict get $desc flow bench]} {
                if {[dict exists $flowm [dict get $r meas]]} { set value [dict get $flowm [dict get $r meas]] }
            } elseif {[dict exists $runs [dict get $r bench]/$corner measures [dict get $r meas]]} {
                set value [dict get $runs [dict get $r bench]/$corner measures [dict get $r meas]]
            }
            set row $r
            dict set row corner $corner
            dict set row value $value
            dict set row verdict [::silt::spec::judge $r $value]
            dict set row note ""
            lappend out $row
        }
    }
    return [dict create lab $n rows $out runs $runs dut $dut title [dict get $desc title] base $base]
}

# labs: the labs that grade spec rows (lab 3 compares and grades none).
proc ::silt::report::labs {} {
    set spec [::silt::spec::load]
    set out {}
    foreach d [lsort [glob -nocomplain -directory [file join $::silt::root labs] lab*]] {
        set n [string range [file tail $d] 3 end]
        if {![file exists [file join $d lab.tcl]] || ![llength [::silt::spec::for_lab $spec $n]]} continue
        lappend out $n
    }
    return $out
}

proc ::silt::report::progress {msg} { puts stderr "sheet: $msg"; flush stderr }

# tool_version: the first line of a tool's version output matching RE.
proc ::silt::report::tool_version {re args} {
    catch {exec {*}$args < /dev/null 2>@1} out
    foreach line [split $out \n] { if {[regexp -- $re $line m]} { return $m } }
    return "not found"
}

proc ::silt::report::md5 {f} {
    if {[catch {exec md5sum $f} out]} { return "?" }
    return [lindex $out 0]
}

# provenance: markdown lines naming what produced the sheet.
proc ::silt::report::provenance {stats} {
    set root $::silt::root
    set commit "unknown (no git)"
    if {![catch {exec git -C $root rev-parse --short=12 HEAD} c]} {
        set commit $c
        # the sheet itself is being rewritten: only other changes make the tree dirty
        if {![catch {exec git -C $root status --porcelain -- . :!docs/datasheet.md :!docs/img} st] && [string trim $st] ne ""} {
            append commit " with uncommitted changes"
        }
    }
    set kit [file join [::silt::util::pdk_root] sky130A]
    set tech [file join $kit libs.tech magic sky130A.tech]
    set techv "?"
    catch { regexp {\n\s*version\s+([0-9.]+)} [::silt::util::readfile $tech] -> techv }
    set lib [file join $kit libs.tech combined sky130.lib.spice]
    set spinit [file join $kit libs.tech ngspice spinit]
    set seeds {}
    dict for {k s} $stats { if {[sget $s mc_seed] ne ""} { lappend seeds [sget $s mc_seed] } }
    set seeds [lsort -unique $seeds]
    set L {}
    lappend L "- generated by `bin/silt sheet` on [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1] from commit $commit"
    lappend L "- tools: [tool_version {ngspice-[0-9]+} ngspice -v], [tool_version {XSCHEM V[0-9.]+} xschem -v], magic [tool_version {^[0-9]+\.[0-9.]+} magic -dnull -noconsole --version], [tool_version {Netgen [0-9.]+} netgen -batch quit], [tool_version {KLayout [0-9.]+} klayout -v], [tool_version {gnuplot [0-9.]+ patchlevel [0-9]+} gnuplot --version]"
    lappend L "- kit: $kit (open_pdks sky130A; Magic tech file version $techv; no SOURCES file in this install), models `libs.tech/combined/sky130.lib.spice` md5 [md5 $lib], each run loading the one section it names (its text, includes absolute: lib/silt/kit.tcl)"
    lappend L "- `.spiceinit` of every run: the kit's `libs.tech/ngspice/spinit` (md5 [md5 $spinit]) plus `set num_threads=1` (lib/silt/bench.tcl)"
    if {[info exists ::env(SILT_KIT_AS_SHIPPED)] && $::env(SILT_KIT_AS_SHIPPED) eq "1"} {
        lappend L "- pad-diode series resistance: AS SHIPPED (SILT_KIT_AS_SHIPPED=1)"
    } else {
        lappend L "- pad-diode series resistance corrected on every instance: rs_int = 600 (pd2nw) and 981 (pw2nd) ohm*um^2 (lib/silt/kit.tcl)"
    }
    lappend L "- seeds: the graded benches draw nothing at random (tt/ss/ff sections, no mc); Monte Carlo seeds: [expr {[llength $seeds] ? "[join $seeds {; }], run k seeded k (lib/silt/pvt.tcl)" : {no Monte Carlo results were given to this sheet}}]"
    return $L
}

# sense_dn1: netlist TEXT with a 0 V source vsense_dn1 in series with every
# pw2nd diode whose cathode is the pad (Dn1 of the tank network), inside its
# subcircuit: the current Dn1 drives into the tank is then i(vsense_dn1).
# Results: {text subckt} (subckt = the subcircuit edited), or an error.
proc ::silt::report::sense_dn1 {text} {
    set out {}; set sub ""; set pad ""; set edited ""
    foreach line [split $text \n] {
        set tok [regexp -all -inline {\S+} $line]
        set kw [string tolower [lindex $tok 0]]
        if {$kw eq ".subckt"} { set sub [lindex $tok 1]; set pad "" }
        if {[string match x* $kw] && [llength $tok] > 3 && [string match -nocase {*diode_pw2nd_[01][15]v[05]} [lindex $tok 3]] \
                && [regexp -nocase {^pad(_\w+)?$} [lindex $tok 2]]} {
            # the pad node, or its wiring node (lab 5's extracted cell: PAD_dn1 behind the pad's R)
            set pad [lindex $tok 2]
            set line [join [lreplace $tok 2 2 ${pad}_dn1] " "]
            set edited $sub
        }
        if {$kw eq ".ends" && $pad ne ""} { lappend out "vsense_dn1 $pad ${pad}_dn1 0"; set pad "" }
        lappend out $line
    }
    if {$edited eq ""} { ::silt::util::fail "no pw2nd diode on the pad (Dn1) found to sense" 1 }
    return [list [join $out \n] $edited]
}

# spiral_data: effective L and Q of a spiral model against frequency (one
# port: p2 and substrate grounded; Y11 = jw(C1 + Ct) + 1/(R_ac(f) + jwL)).
proc ::silt::report::spiral_data {nm file} {
    set L [list "f_ghz l_eff_nh q l_sheet_nh"]
    for {set i 0} {$i <= 60} {incr i} {
        set f [expr {(0.5 + 0.1*$i)*1e9}]
        set fg [::silt::spiral::figures $nm $f]
        set w [expr {2*acos(-1)*$f}]
        set Lh [expr {[dict get $fg l_nh]*1e-9}]; set R [dict get $fg r_ac_ohm]
        set C [expr {([dict get $fg c_sub_ff]/2.0 + [dict get $fg c_turn_ff])*1e-15}]
        set den [expr {$R*$R + $w*$w*$Lh*$Lh}]
        set re [expr {$R/$den}]
        set im [expr {-$w*$Lh/$den + $w*$C}]
        lappend L [format "%.3f %.5g %.5g %.5g" [expr {$f/1e9}] [expr {-1e9/($w*$im)}] [expr {-$im/$re}] [dict get $fg l_nh]]
    }
    ::silt::util::writefile $file [join $L \n]\n
}

# gnuplot: run a script of docs/plots with variables VARS (dict name value).
proc ::silt::report::gnuplot {script vars} {
    set e [join [lmap {k v} $vars {format "%s='%s'" $k $v}] {;}]
    if {[catch {exec gnuplot -e $e [file join $::silt::root docs plots $script] 2>@1} err]} {
        ::silt::util::fail "gnuplot $script: $err" 1
    }
    # a palette PNG: a third of the size of gnuplot's truecolor one (commit < 100 kB)
    set out [dict get $vars out]
    if {[auto_execok convert] ne ""} { exec convert $out -strip -define png:exclude-chunks=date,time -colors 96 PNG8:$out }
}

# plots: run the plot benches (docs/plots/plot_*.spice) on the graded
# netlists and draw docs/img/*.png. Arguments: graded, imgdir.
# Results: list of {png title caption} (png relative to docs/).
proc ::silt::report::plots {graded imgdir} {
    if {[auto_execok gnuplot] eq ""} { ::silt::util::fail "gnuplot is not installed (make setup installs it)" 1 }
    set dut {}
    foreach g $graded { dict set dut [dict get $g lab] [dict get $g dut] }
    foreach n {1 2 4 5} { if {![dict exists $dut $n] || ![file readable [dict get $dut $n]]} { ::silt::util::fail "no graded netlist of lab $n for the plots" 1 } }
    set work [::silt::util::build_dir sheet plots]
    file delete -force $work
    file mkdir $work $imgdir
    set lib [::silt::util::kitfile libs.tech/combined/sky130.lib.spice]
    set inc {{args} {join [lmap f $args {format ".include %s" $f}] \n}}
    set p2 [dict get [::silt::lab::load 2] params]
    # the networks on the LNA's pad (through the bench fixture node dk)
    set nets [dict create \
        alone  [list "LNA alone" [list [dict get $dut 2]] "* no network: dk only hangs on its fixture"] \
        diodes [list "LNA with pad diodes (lab 2 bench)" [list [dict get $dut 2]] \
            "Xdp dk vdd sky130_fd_pr__diode_pd2nw_05v5 area=[dict get $p2 DP_AREA] perim=[dict get $p2 DP_PERIM]\nXdn 0 dk sky130_fd_pr__diode_pw2nd_05v5 area=[dict get $p2 DN_AREA] perim=[dict get $p2 DN_PERIM]"] \
        tank   [list "LNA with the LC-tank network (lab 4 schematic)" [list [dict get $dut 2] [dict get $dut 4]] "Xesd dk vdd 0 esd_tank"] \
        cell   [list "LNA with the extracted input cell (lab 5, post-layout)" [list [dict get $dut 2] [dict get $dut 5]] \
            "Xcell dk vdd 0 nt5 lg5 0 ld5 cell5\nVg5 lg5 0 dc 0\nVd5 ld5 0 dc 1.2"]]
    set jobs {}
    set tpl {{name} {::silt::util::readfile [file join $::silt::root docs plots $name]}}
    dict for {k v} $nets {
        lassign $v label files net
        foreach c {tt ss ff} {
            set rd [file join $work sp-$k-$c]
            ::silt::bench::prepare $rd [::silt::bench::fill [apply $tpl plot_lna_sp.spice] \
                [dict create LIB $lib CORNER $c RUNDIR $rd NETNAME $label INCLUDES [apply $inc {*}$files] NET $net]]
            lappend jobs [dict create id sp-$k-$c rundir $rd]
        }
    }
    # tank impedance: copies of the lab 4 and lab 5 netlists with Dn1 sensed
    lassign [sense_dn1 [::silt::util::readfile [dict get $dut 4]]] t4 s4
    lassign [sense_dn1 [::silt::util::readfile [dict get $dut 5]]] t5 s5
    ::silt::util::writefile [file join $work tank_sensed.spice] $t4
    ::silt::util::writefile [file join $work cell_sensed.spice] $t5
    set zn [dict create \
        tank [list "lab 4 schematic" [file join $work tank_sensed.spice] "Xdut pad vdd vss esd_tank" xdut.nt v.xdut.vsense_dn1] \
        cell [list "lab 5 extracted" [file join $work cell_sensed.spice] "Xdut pad vdd vss nt lg 0 ld cell5\nVg lg 0 dc 0\nVd ld 0 dc 1.2" nt v.xdut.xcell.vsense_dn1]]
    if {$s4 ne "esd_tank" || $s5 ne "input_cell"} { ::silt::util::fail "Dn1 sensed in $s4 and $s5, expected esd_tank and input_cell" 1 }
    dict for {k v} $zn {
        lassign $v label f net nt sense
        foreach c {tt ss ff} {
            set rd [file join $work z-$k-$c]
            ::silt::bench::prepare $rd [::silt::bench::fill [apply $tpl plot_tank_z.spice] \
                [dict create LIB $lib CORNER $c RUNDIR $rd NETNAME $label INCLUDES [apply $inc $f] NET $net NT $nt SENSE $sense]]
            lappend jobs [dict create id z-$k-$c rundir $rd]
        }
    }
    # pulse waveforms at tt: lab 1 (no tank), lab 4, lab 5
    set pn [dict create \
        1 [list "lab 1 schematic" [dict get $dut 1] "Xdut pad vdd vss esd"] \
        4 [list "lab 4 schematic" [dict get $dut 4] "Xdut pad vdd vss esd_tank"] \
        5 [list "lab 5 extracted" [dict get $dut 5] "Xdut pad vdd vss nt lg ls ld cell5\nRg lg vss 10Meg\nRs ls vss 10Meg\nRd ld vss 10Meg"]]
    dict for {k v} $pn {
        lassign $v label f net
        set rd [file join $work pulse-$k-tt]
        ::silt::bench::prepare $rd [::silt::bench::fill [apply $tpl plot_pulse.spice] \
            [dict create LIB $lib CORNER tt RUNDIR $rd NETNAME $label INCLUDES [apply $inc $f] NET $net]]
        lappend jobs [dict create id pulse-$k-tt rundir $rd]
    }
    progress "running [llength $jobs] plot benches (docs/plots/plot_*.spice) on [::silt::util::nproc] cores"
    set t0 [clock milliseconds]
    set runs [::silt::bench::run $jobs]
    progress "plot benches done in [format %.1f [expr {([clock milliseconds] - $t0)/1000.0}]] s"
    dict for {id r} $runs {
        if {![dict get $r complete]} { ::silt::util::fail "plot bench $id did not finish (see [dict get $r log])" 1 }
    }
    set out {}
    dict for {k v} $nets {
        set png [file join $imgdir lna_sp_$k.png]
        gnuplot lna_sp.gp [list tt [file join $work sp-$k-tt sp.dat] ss [file join $work sp-$k-ss sp.dat] ff [file join $work sp-$k-ff sp.dat] \
            out $png ttl "[lindex $v 0]: 50 ohm ports, VDD 1.2 V, 27 C, tt/ss/ff"]
        set m [lmap c {tt ss ff} {format "%s %.2f/%.2f" $c [dict get $runs sp-$k-$c measures s21_27_db] [dict get $runs sp-$k-$c measures nf_27_db]}]
        lappend out [list img/lna_sp_$k.png "S21, S11 and NF: [lindex $v 0]" "Bench docs/plots/plot_lna_sp.spice. At 2.7 GHz, S21/NF (dB): [join $m {, }]."]
    }
    set png [file join $imgdir tank_z.png]
    gnuplot tank_z.gp [list s_tt [file join $work z-tank-tt z.dat] s_ss [file join $work z-tank-ss z.dat] s_ff [file join $work z-tank-ff z.dat] \
        e_tt [file join $work z-cell-tt z.dat] e_ss [file join $work z-cell-ss z.dat] e_ff [file join $work z-cell-ff z.dat] out $png]
    set m {}
    foreach k {tank cell} { foreach c {tt ss ff} { lappend m "$c [format %.3f [dict get $runs z-$k-$c measures f0_ghz]] GHz, [format %.0f [dict get $runs z-$k-$c measures zmax_ohm]] ohm" } }
    lappend out [list img/tank_z.png "Tank impedance against frequency" "Z_tank = V(nt)/I(Dn1), bench docs/plots/plot_tank_z.spice. Phase zero (resonance) and peak |Z|, lab 4 schematic then lab 5 extracted: [join $m {; }]. The graded tank_f0 is the same definition."]
    set png [file join $imgdir pulse.png]
    gnuplot pulse.gp [list d1 [file join $work pulse-1-tt] d4 [file join $work pulse-4-tt] d5 [file join $work pulse-5-tt] out $png]
    set m {}; set differ {}
    foreach k {1 4 5} {
        lappend m "lab $k [join [lmap x {pd ps nd ns} {format "%s %.3f" [string toupper $x] [dict get $runs pulse-$k-tt measures pad_v_$x]}] { }]"
        # the plot bench against the graded peak: a difference means one of them is wrong
        foreach g $graded {
            if {[dict get $g lab] != $k} continue
            foreach r [dict get $g rows] {
                if {[dict get $r corner] ne "tt" || ![regexp {^pad_v_(pd|ps|nd|ns)$} [dict get $r id] -> x]} continue
                set p [dict get $runs pulse-$k-tt measures pad_v_$x]
                set v [dict get $r value]
                if {![isnum $v] || abs($p - $v) > 0.01*abs($p)} { lappend differ "lab $k [string toupper $x]: graded [sfmt $v] V, plot bench [sfmt $p] V" }
            }
        }
    }
    if {[llength $differ]} { lappend m "DIFFERENT FROM THE GRADED PEAKS (more than 1 %): [join $differ {, }]; see the bench-log errors under Not met" }
    lappend out [list img/pulse.png "Pad voltage in the four ESD-stress modes" "At tt; bench docs/plots/plot_pulse.spice (abstol 1 uA, vntol 10 uV as labs/lab5/bench/cell_pulse.spice). Peak |V(pad)| (V): [join $m {; }]."]
    # the tank spiral (lab 4's schematic names it)
    if {[regexp {spiral_n[0-9p]+_w[0-9p]+_s[0-9p]+_d[0-9p]+} [::silt::util::readfile [dict get $dut 4]] sp]} {
        spiral_data $sp [file join $work spiral.dat]
        set fg [::silt::spiral::figures $sp 2.7e9]
        gnuplot spiral.gp [list dat [file join $work spiral.dat] out [file join $imgdir spiral.png] ttl "tank spiral $sp (model, lib/silt/spiral.tcl), p2 and substrate grounded"]
        lappend out [list img/spiral.png "Tank spiral: L and Q against frequency" "$sp, model of lib/silt/spiral.tcl (skin effect per frequency): at 2.7 GHz L = [format %.3f [dict get $fg l_nh]] nH, R_ac = [format %.3f [dict get $fg r_ac_ohm]] ohm, Q = [format %.1f [dict get $fg q]]; self-resonance [format %.1f [dict get $fg fsr_ghz]] GHz."]
    }
    # the input cell's layout picture from lab 5's flow, scaled to commit
    set src [file join [file dirname [dict get $dut 5]] input_cell.png]
    if {[file readable $src]} {
        set png [file join $imgdir input_cell.png]
        if {[auto_execok convert] ne ""} {
            exec convert $src -strip -define png:exclude-chunks=date,time -resize 700x700 -colors 64 $png
        } else {
            file copy -force $src $png
        }
        lappend out [list img/input_cell.png "The input cell laid out" "Lab 5 flow: KLayout render of the Magic GDS, all layers."]
    }
    return $out
}

# datasheet: the text of docs/datasheet.md. Arguments: graded, stats (see
# stat), unmet (load_unmet), plots (list of {png title caption}), prov (provenance).
proc ::silt::report::datasheet {graded stats unmet plots prov} {
    variable view_text
    set T [table $graded $stats $unmet]
    set L {}
    lappend L "# SILT datasheet: the LC-tank ESD-protected 2.7 GHz LNA input (SKY130)" ""
    lappend L "Written by \`bin/silt sheet\` from the reference solutions of the labs; do not edit by hand." \
        "\`tests/sheet.test\` regenerates the tables and compares every number with this file." ""
    lappend L "## Conditions" ""
    lappend L "- 27 C, VDD = 1.2 V, the kit's process corners tt, ss and ff (sections of \`libs.tech/combined/sky130.lib.spice\`); the benches of each lab (\`labs/labN/bench/\`) set the rest (ports, pad level 0.6 V, pulse shape)."
    lappend L "- Views (column \"lab, view\"):"
    dict for {n t} $view_text { lappend L "  - $t" }
    lappend L "- min / typ / max over the corners a row is graded at; typ is tt. Worst corner: the one with the least margin; margin: distance inside the limit in the row's unit (negative: outside)."
    lappend L "- brief: the brief's figure as written; limit: the limit in force (\`spec/spec.tsv\`; \`bin/silt spec\` gives each revised limit's reason)."
    lappend L "- PVT worst: the value with the least margin over the grid (corners tt ss ff sf fs x -40/27/125 C x 1.08/1.2/1.32 V; benches whose supply is \`{{VDD}}\`), with its point. Monte Carlo mean / sigma / min / yield: the kit's \`mc\` section (process variation), 30 runs, seeds 1-30 (\`silt ref N --mc 30\` also gives the mismatch section \`tt_mm\`). Runs: [join [lmap {n f} $::silt::pvt::sheet_runs {format "lab %s %s" $n $f}] {; }]; \"-\": a row those runs do not grade."
    lappend L "- Numbers have 4 significant digits." ""
    lappend L "## Figures" "" [dict get $T figures] ""
    lappend L "Rows:" ""
    foreach s [::silt::spec::load] { lappend L "- \`[dict get $s id]\` ([dict get $s unit]): [dict get $s quantity]" }
    lappend L "" "## Schematic against extracted (lab 4 against lab 5)" "" [dict get $T compare] ""
    lappend L "## Not met" "" "From \`spec/unmet.tsv\` (the reference's figures that fail a row, with why and the fix)." "" [dict get $T unmet] ""
    lappend L "## Plots" ""
    if {![llength $plots]} { lappend L "No plots in this run (\`--no-plots\`, or they failed: see the output of \`bin/silt sheet\`)." "" }
    foreach p $plots {
        lassign $p png title cap
        lappend L "### $title" "" "!\[$title\]($png)" "" $cap ""
    }
    lappend L "## Provenance" "" {*}$prov ""
    return [join $L \n]
}

# pvt: a lab's benches over the PVT grid (`--pvt`) and by Monte Carlo (`--mc N`).
# One ngspice process per (bench, corner) or per (bench, MC state): the model
# library is loaded once and the points run in a loop inside the deck
# (docs/architecture.md 2; issue 13).
# - PVT: the bench's {{VDD}} becomes the parameter silt_vdd (alterparam +
#   reset), its temperature `option temp=` after the reset (set before the
#   reset, ngspice 45 kept 27 C; checked against separate runs: identical).
# - MC: `setseed S` then `mc_source` re-reads the deck with new draws (reset
#   alone keeps the old draws; checked); run k has seed seed0+k, so a run is
#   repeatable. The DUT netlist's instances are sorted by name inside each
#   subcircuit first: the draws follow device order, which then does not depend
#   on the order the schematic was drawn in.
namespace eval ::silt::pvt {
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}
    variable vdds {1.08 1.2 1.32}
    variable seed0 1
    namespace export flags grade print
}

# flags: read --pvt, --corners A,B, --mc N, --state S, --benches A,B, --unmet
# from a verb's arguments (--benches: run only these benches of the lab;
# --unmet: print the failing points as spec/unmet.tsv lines, see unmet_lines).
# Results: {} (a normal grade) or a mode dict {kind pvt corners {...}} /
# {kind mc runs N states {...}}.
proc ::silt::pvt::flags {argv} {
    variable corners
    set mode {}
    set cs $corners
    set states {mc tt_mm}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --pvt { dict set mode kind pvt }
            --mc {
                set n [lindex $argv [incr i]]
                if {![string is integer -strict $n] || $n < 1 || $n > 1000} { ::silt::util::fail "--mc needs a number of runs from 1 to 1000, not '$n'" }
                dict set mode kind mc; dict set mode runs $n
            }
            --corners {
                set cs [split [lindex $argv [incr i]] ,]
                foreach c $cs { if {$c ni $corners} { ::silt::util::fail "unknown corner '$c' (corners: [join $corners {, }])" } }
            }
            --benches {
                dict set mode benches [split [lindex $argv [incr i]] ,]
            }
            --unmet { dict set mode unmet 1 }
            --state {
                set s [lindex $argv [incr i]]
                switch -- $s { mc - tt_mm { set states [list $s] } both { set states {mc tt_mm} } default { ::silt::util::fail "--state is mc, tt_mm or both, not '$s'" } }
            }
            default { ::silt::util::fail "unknown option '$a' (options: --pvt ?--corners tt,ss? | --mc N ?--state mc|tt_mm|both?, ?--benches a,b? ?--unmet?)" }
        }
    }
    if {[llength $mode] && ![dict exists $mode kind]} { ::silt::util::fail "--benches and --unmet go with --pvt or --mc N" }
    if {[llength $mode] && [dict get $mode kind] eq "pvt"} { dict set mode corners $cs }
    if {[llength $mode] && [dict get $mode kind] eq "mc"} { dict set mode states $states }
    return $mode
}

# applies: does a spec row hold at a point of corner C? The sf/fs corners are
# judged by the rows of the slow corner (ss: the brief's ss S21 limit applies
# to ss, sf and fs); the MC states by the rows of tt.
proc ::silt::pvt::applies {row c} {
    set rc [dict get $row corners]
    if {$c in {sf fs}} { set c ss }
    if {$c in {mc tt_mm}} { set c tt }
    expr {$c in $rc}
}

# sort_devices: the netlist with the element lines of every subcircuit sorted
# by instance name (continuation lines kept with their element).
proc ::silt::pvt::sort_devices {text} {
    set text [string map [list "\n+" "\x01+"] $text]
    set out {}; set body {}; set in 0
    foreach line [split $text \n] {
        set t [string tolower [string trim $line]]
        if {[string match .subckt* $t]} { set in 1; lappend out $line; continue }
        if {[string match .ends* $t]} { lappend out {*}[lsort -dictionary $body] $line; set body {}; set in 0; continue }
        if {$in && $t ne "" && [string index $t 0] ni {* .}} { lappend body $line } else { lappend out $line }
    }
    string map [list "\x01+" "\n+"] [join $out \n]
}

# loop_deck: the filled deck TEXT ({{TEMP}} {{VDD}} filled as @SILT_TEMP@ @SILT_VDD@) as one deck
# that runs its .control body once per point. POINTS: list of {label temp vdd};
# SEEDS: {} for PVT, or one seed per point (MC: mc_source re-draws).
proc ::silt::pvt::loop_deck {text points seeds} {
    if {![regexp {^(.*?)\n\.control\n(.*?)\n\.endc(.*)$} $text -> head body tail]} {
        ::silt::util::fail "bench has no .control ... .endc section" 1
    }
    if {![string match *@SILT_VDD@* $head] && [llength $seeds] == 0} {
        ::silt::util::fail "bench has no {{VDD}} supply: it cannot run over the PVT grid" 1
    }
    # comments keep the nominal values; elements take the parameter
    set lines {}
    foreach l [split $head \n] {
        if {[string index [string trim $l] 0] eq "*"} { lappend lines [string map {@SILT_TEMP@ 27 @SILT_VDD@ 1.2} $l]; continue }
        lappend lines [string map {@SILT_TEMP@ 27 @SILT_VDD@ {{silt_vdd}}} $l]
    }
    set head "[join $lines \n]\n.param silt_vdd=1.2"
    set body [string map {@SILT_TEMP@ {$silt_temp} @SILT_VDD@ {$silt_vdd}} $body]
    # a variable `set` in one point must not survive into the next
    set vars [lsort -unique [regexp -all -inline -line {^\s*set\s+([A-Za-z_]\w*)\s*=} $body]]
    set vars [lmap {all v} $vars {set v}]
    set loop ".control\n"
    foreach p $points s [expr {[llength $seeds] ? $seeds : [lrepeat [llength $points] {}]}] {
        lassign $p label temp vdd
        if {$s ne ""} { append loop "setseed $s\nmc_source\n" }
        append loop "set silt_temp = $temp\nset silt_vdd = $vdd\n"
        foreach v [lsort -unique $vars] { append loop "unset $v\n" }
        append loop "alterparam silt_vdd = $vdd\nreset\noption temp=$temp\necho SILT-POINT $label\n$body\ndestroy all\n"
    }
    return "$head\n$loop.endc$tail"
}

# split_log: the log of a looped deck as dict label -> parse result.
proc ::silt::pvt::split_log {log} {
    set out {}
    set label {}; set chunk {}
    foreach line [split $log \n] {
        if {[regexp {^SILT-POINT\s+(\S+)} [string trim $line] -> l]} {
            if {$label ne ""} { dict set out $label [::silt::measure::parse [join $chunk \n]] }
            set label $l; set chunk {}
            continue
        }
        lappend chunk $line
    }
    if {$label ne ""} { dict set out $label [::silt::measure::parse [join $chunk \n]] }
    return $out
}

# grade: called by ::silt::lab::grade with the netlisted DUT. Runs every bench
# of the lab over MODE's points, one process per (bench, corner|state).
# Results: dict {lab n mode M title T points {label {corner C temp T vdd V}}
#   rows {row dicts with point value verdict note}}
proc ::silt::pvt::grade {desc mode net base rows lib params} {
    variable temps; variable vdds; variable seed0
    set jobs {}; set groups {}
    if {[dict get $mode kind] eq "pvt"} {
        foreach c [dict get $mode corners] {
            set pts {}
            foreach t $temps { foreach v $vdds { lappend pts [list $c/$t/$v $t $v] } }
            dict set groups $c [list $c $pts {}]
        }
    } else {
        # mismatch and process draws follow device order: fix it
        set mnet [file join $base netlist-mc [file tail $net]]
        file mkdir [file dirname $mnet]
        ::silt::util::writefile $mnet [sort_devices [::silt::util::readfile $net]]
        set net $mnet
        foreach s [dict get $mode states] {
            set pts {}; set seeds {}
            for {set k 0} {$k < [dict get $mode runs]} {incr k} {
                lappend pts [list $s/[expr {$k + 1}] 27 1.2]
                lappend seeds [expr {$seed0 + $k}]
            }
            dict set groups $s [list $s $pts $seeds]
        }
    }
    # benches run: those named by --benches (default all); over the PVT grid
    # only those whose supply is {{VDD}} (the others are listed, not graded)
    set benches {}; set skipped {}
    dict for {bname b} [dict get $desc benches] {
        if {[dict exists $mode benches] && $bname ni [dict get $mode benches]} continue
        set tpl [::silt::util::readfile [file join [dict get $desc dir] [dict get $b template]]]
        if {[dict get $mode kind] eq "pvt" && ![string match *\{\{VDD\}\}* $tpl]} { lappend skipped $bname; continue }
        dict set benches $bname $tpl
    }
    if {[dict exists $mode benches]} {
        foreach b [dict get $mode benches] { if {![dict exists $desc benches $b]} { ::silt::util::fail "lab [dict get $desc n] has no bench '$b' (benches: [join [dict keys [dict get $desc benches]] {, }])" } }
    }
    set points {}
    dict for {g x} $groups {
        lassign $x corner pts seeds
        foreach p $pts { dict set points [lindex $p 0] [dict create corner $corner temp [lindex $p 1] vdd [lindex $p 2]] }
        dict for {bname tpl} $benches {
            set rundir [file join $base [dict get $mode kind] $bname-$g]
            set vals [dict merge $params [dict create LIB $lib CORNER $corner DUT $net RUNDIR $rundir TEMP @SILT_TEMP@ VDD @SILT_VDD@]]
            set deck [::silt::bench::fill $tpl $vals]
            ::silt::bench::prepare $rundir [loop_deck $deck $pts $seeds]
            lappend jobs [dict create id $bname/$g rundir $rundir]
        }
    }
    # a loop of points runs longer than one bench: the runner's timeout per point
    set runs [::silt::bench::run $jobs -timeout [expr {$::silt::bench::timeout_s * 3}]]
    set byjob {}
    dict for {id r} $runs {
        set log [expr {[file exists [dict get $r log]] ? [::silt::util::readfile [dict get $r log]] : ""}]
        dict set byjob $id [list $r [split_log $log]]
    }
    set out {}
    foreach r $rows {
        if {![dict exists $benches [dict get $r bench]]} continue
        dict for {label p} $points {
            if {![applies $r [dict get $p corner]]} continue
            set g [lindex [split $label /] 0]
            set id [dict get $r bench]/$g
            set value missing; set note ""
            if {![dict exists $byjob $id]} {
                set note "bench [dict get $r bench] has no run here"
            } else {
                lassign [dict get $byjob $id] res pts
                if {[dict get $res timeout]} {
                    set note "timed out: [dict get $res log]"
                } elseif {![dict exists $pts $label]} {
                    set note "point not reached ([dict get $res log])"
                } elseif {[dict exists $pts $label measures [dict get $r meas]]} {
                    set value [dict get $pts $label measures [dict get $r meas]]
                } else {
                    set note "measure [dict get $r meas] not computed ([dict get $res log])"
                }
            }
            set row $r
            dict set row point $label
            dict set row value $value
            dict set row verdict [::silt::spec::judge $r $value]
            dict set row note $note
            lappend out $row
        }
    }
    set view [expr {[dict exists $desc flow] ? "extracted" : "schematic"}]
    return [dict create lab [dict get $desc n] mode $mode title [dict get $desc title] points $points rows $out runs $runs skipped $skipped view $view]
}

# margin: distance of VALUE inside the row's limit, in % of the limit
# (negative: outside). A band counts its nearer edge.
proc ::silt::pvt::margin {row value} {
    if {![string is double -strict $value]} { return {} }
    set m {}
    set lo [dict get $row lo]; set hi [dict get $row hi]
    if {$lo ne ""} { lappend m [expr {($value - $lo) / max(abs($lo), 1e-12) * 100.0}] }
    if {$hi ne ""} { lappend m [expr {($hi - $value) / max(abs($hi), 1e-12) * 100.0}] }
    tcl::mathfunc::min {*}$m
}

# moments: {mean sigma min max} of a list of numbers (sigma with n-1; 0 for one)
proc ::silt::pvt::moments {vs} {
    set k [llength $vs]
    set mean [expr {[tcl::mathop::+ {*}$vs] / double($k)}]
    set var 0.0
    foreach v $vs { set var [expr {$var + ($v - $mean)**2}] }
    list $mean [expr {$k > 1 ? sqrt($var / ($k - 1)) : 0.0}] [tcl::mathfunc::min {*}$vs] [tcl::mathfunc::max {*}$vs]
}

# print: the table of a PVT or MC grade. Results: exit code (0: every point passes).
proc ::silt::pvt::print {g} {
    set mode [dict get $g mode]
    set fmt ::silt::report::fmt
    set ids {}
    foreach r [dict get $g rows] { if {[dict get $r id] ni $ids} { lappend ids [dict get $r id] } }
    set fails 0
    foreach r [dict get $g rows] {
        dict set val [dict get $r id] [dict get $r point] [dict get $r value]
        dict set row [dict get $r id] $r
        if {[dict get $r verdict] ne "PASS"} { incr fails }
    }
    puts "lab [dict get $g lab] [dict get $mode kind]: [dict size [dict get $g points]] points"
    if {[llength [dict get $g skipped]]} { puts "not over the grid (no {{VDD}} supply in the bench): [join [dict get $g skipped] {, }]" }
    if {[dict get $mode kind] eq "pvt"} {
        # one line per point, a column per row (* marks a FAIL)
        puts [format "%-16s %s" point [join [lmap id $ids {format %13s $id}] " "]]
        dict for {label p} [dict get $g points] {
            set cells {}
            foreach id $ids {
                if {![dict exists $val $id $label]} { lappend cells [format %13s -]; continue }
                set v [dict get $val $id $label]
                set mark [expr {[::silt::spec::judge [dict get $row $id] $v] eq "PASS" ? " " : "*"}]
                lappend cells [format %13s "[$fmt $v]$mark"]
            }
            puts [format "%-16s %s" $label [join $cells " "]]
        }
        puts ""
        puts [format "%-14s %10s %10s %10s %-14s %6s %9s  %s" row min typ max limit pass "margin%" "worst point; margin at tt/ss/ff 27 C 1.2 V"]
        foreach id $ids {
            set r [dict get $row $id]
            set vs {}; set worst {}; set wm {}; set np 0; set n 0; set nom {}
            dict for {label v} [dict get $val $id] {
                incr n
                if {[::silt::spec::judge $r $v] eq "PASS"} { incr np }
                if {![string is double -strict $v]} { set wm -1e9; set worst $label; continue }
                lappend vs $v
                set m [margin $r $v]
                if {$wm eq "" || $m < $wm} { set wm $m; set worst $label }
                if {[regexp {^(tt|ss|ff)/27/1.2$} $label -> c]} { lappend nom "$c [format %.0f [margin $r $v]]%" }
            }
            set typ [expr {[dict exists $val $id tt/27/1.2] ? [$fmt [dict get $val $id tt/27/1.2]] : "-"}]
            set mn [expr {[llength $vs] ? [$fmt [tcl::mathfunc::min {*}$vs]] : "-"}]
            set mx [expr {[llength $vs] ? [$fmt [tcl::mathfunc::max {*}$vs]] : "-"}]
            puts [format "%-14s %10s %10s %10s %-14s %6s %9s  %s; %s" $id $mn $typ $mx [::silt::spec::limit_text $r] $np/$n \
                [expr {$wm eq "" ? "-" : [format %.1f $wm]}] $worst [join $nom {, }]]
        }
    } else {
        puts [format "%-8s %-14s %10s %10s %10s %10s %-14s %8s" state row mean sigma min max limit yield]
        foreach s [dict get $mode states] {
            foreach id $ids {
                set r [dict get $row $id]
                set vs {}; set np 0; set n 0
                dict for {label v} [dict get $val $id] {
                    if {![string match $s/* $label]} continue
                    incr n
                    if {[::silt::spec::judge $r $v] eq "PASS"} { incr np }
                    if {[string is double -strict $v]} { lappend vs $v }
                }
                if {!$n} continue
                if {[llength $vs]} {
                    lassign [moments $vs] mean sig mn mx
                    set line [format "%-8s %-14s %10s %10s %10s %10s %-14s %8s" $s $id [$fmt $mean] [$fmt $sig] \
                        [$fmt $mn] [$fmt $mx] [::silt::spec::limit_text $r] $np/$n]
                } else {
                    set line [format "%-8s %-14s %10s %10s %10s %10s %-14s %8s" $s $id - - - - [::silt::spec::limit_text $r] 0/$n]
                }
                puts $line
            }
        }
        puts "seeds $::silt::pvt::seed0..[expr {$::silt::pvt::seed0 + [dict get $mode runs] - 1}] (run k: setseed seed0+k-1)"
    }
    foreach r [dict get $g rows] {
        if {[dict get $r verdict] ne "PASS" && [dict get $r note] ne ""} {
            puts "  [dict get $r id] at [dict get $r point]: [dict get $r note]"
        }
    }
    # against the one list of figures not yet met (spec/unmet.tsv)
    set d [unmet_check $g]
    if {[llength [dict get $d unlisted]]} { puts "failing, not in spec/unmet.tsv: [join [dict get $d unlisted] {, }]" }
    if {[llength [dict get $d passing]]} { puts "in spec/unmet.tsv, now passing (take them off the list): [join [dict get $d passing] {, }]" }
    if {![llength [dict get $d unlisted]] && ![llength [dict get $d passing]]} { puts "spec/unmet.tsv lists exactly the failing points of this run" }
    if {[dict exists $mode unmet]} {
        set lines [unmet_lines $g]
        puts "\n# [llength $lines] failing points as spec/unmet.tsv lines: measured and limit filled; why and fix are EMPTY:"
        puts "# the designer writes them (the cause, measured; what would fix it) before adding a line: the list refuses an empty why or fix"
        foreach l $lines { puts $l }
    }
    puts "[dict get $mode kind] lab [dict get $g lab]: [expr {[llength [dict get $g rows]] - $fails}] passed, $fails failed"
    return [expr {$fails == 0 ? 0 : 1}]
}

# ---- the run against spec/unmet.tsv (docs/architecture.md, lib/silt/spec.tcl)

# verdicts: the run's verdicts keyed as spec/unmet.tsv's pvt and mc lines:
# PVT id/corner/temp/vdd; MC id/state, FAIL when any run of the state fails
# (the yield is below 100 %).
proc ::silt::pvt::verdicts {g} {
    set out {}
    foreach r [dict get $g rows] {
        if {[dict get $g mode kind] eq "pvt"} {
            dict set out [dict get $r id]/[dict get $r point] [dict get $r verdict]
        } else {
            set k [dict get $r id]/[lindex [split [dict get $r point] /] 0]
            if {![dict exists $out $k] || [dict get $r verdict] ne "PASS"} { dict set out $k [dict get $r verdict] }
        }
    }
    return $out
}

# unmet_check: the run's failing points against the lines listed for its lab
# and kind in LIST (default spec/unmet.tsv). A subset run (--corners,
# --benches, --state) answers only for the rows and points it graded.
# Results: as ::silt::spec::unmet_diff (both empty: the list is exact).
proc ::silt::pvt::unmet_check {g {list {}}} {
    if {![llength $list]} { set list [::silt::spec::unmet] }
    set v [verdicts $g]
    set ids {}; set at {}
    dict for {k x} $v {
        lassign [split $k /] id p
        dict set ids $id 1
        dict set at [join [lrange [split $k /] 1 end] /] 1
    }
    set listed {}
    foreach k [::silt::spec::unmet_keys $list [dict get $g lab] [dict get $g mode kind]] {
        set parts [split $k /]
        if {[dict exists $ids [lindex $parts 0]] && [dict exists $at [join [lrange $parts 1 end] /]]} { lappend listed $k }
    }
    ::silt::spec::unmet_diff $v $listed
}

# unmet_lines: the run's failing points as spec/unmet.tsv lines (tab-separated,
# the columns of ::silt::spec::unmet_columns), measured value and limit
# filled, why and fix empty for the designer to write (the list refuses them
# empty). MC: one line per row and state, the yield and the worst run.
proc ::silt::pvt::unmet_lines {g} {
    set fmt ::silt::report::fmt
    set out {}
    set worst {}
    foreach r [dict get $g rows] {
        if {[dict get $r verdict] eq "PASS"} continue
        set unit [expr {[dict get $r unit] in {- ""} ? "" : " [dict get $r unit]"}]
        set v [dict get $r value]
        set vt [expr {[string is double -strict $v] ? "[$fmt $v]$unit" : "$v"}]
        lassign [split [dict get $r point] /] c t vdd
        if {[dict get $g mode kind] eq "pvt"} {
            lappend out [join [list [dict get $r id] [dict get $g lab] $c $t $vdd [dict get $g view] $vt [::silt::spec::limit_text $r] "" ""] \t]
            continue
        }
        # MC: the worst failing run of (row, state): the farthest outside its limit
        set k [dict get $r id]/$c
        set m [expr {[string is double -strict $v] ? [margin $r $v] : -1e300}]
        if {![dict exists $worst $k] || $m < [lindex [dict get $worst $k] 0]} { dict set worst $k [list $m $vt $t $r] }
    }
    if {[dict get $g mode kind] eq "mc"} {
        dict for {k w} $worst {
            lassign $w m vt run r
            lassign [split $k /] id state
            set n 0; set np 0
            foreach x [dict get $g rows] {
                if {[dict get $x id] ne $id || ![string match $state/* [dict get $x point]]} continue
                incr n
                if {[dict get $x verdict] eq "PASS"} { incr np }
            }
            lappend out [join [list $id [dict get $g lab] $state 27 1.2 [dict get $g view] \
                "yield $np/$n, worst $vt (run $run, seed [expr {$::silt::pvt::seed0 + $run - 1}])" [::silt::spec::limit_text $r] "" ""] \t]
        }
    }
    return $out
}

# ---- the datasheet's PVT and Monte Carlo columns (silt sheet) -------------
# the runs the sheet reads: the references issue 13 puts over the grid and
# by Monte Carlo (tests/pvt.test holds the same runs to spec/unmet.tsv)
namespace eval ::silt::pvt {
    variable sheet_runs {2 --pvt 4 --pvt 5 --pvt 2 {--mc 30} 4 {--mc 30} 5 {--mc 30 --benches sys_sp}}
}

# stats: the sheet's figures of one PVT or MC grade G, a dict keyed "id:lab".
# PVT: pvt_worst, the value with the least margin over the grid (a missing
# value is the worst), and pvt_at, its point. MC, of the state mc (the kit's
# process variation): mc_mean, mc_sigma (n-1), mc_min, mc_yield (the fraction
# of runs passing), mc_runs, mc_seed.
proc ::silt::pvt::stats {g} {
    variable seed0
    set lab [dict get $g lab]
    set kind [dict get $g mode kind]
    set by {}
    foreach r [dict get $g rows] { dict lappend by [dict get $r id] $r }
    set out {}
    dict for {id rs} $by {
        if {$kind eq "pvt"} {
            set wm {}; set wv ""; set wp ""
            foreach r $rs {
                set v [dict get $r value]
                set m [expr {[string is double -strict $v] ? [margin $r $v] : -1e300}]
                if {$wm eq "" || $m < $wm} { set wm $m; set wv $v; set wp [dict get $r point] }
            }
            lassign [split $wp /] c t vdd
            dict set out $id:$lab [dict create pvt_worst $wv pvt_at "$c $vdd V $t C"]
            continue
        }
        set vs {}; set n 0; set np 0
        foreach r $rs {
            if {![string match mc/* [dict get $r point]]} continue
            incr n
            if {[dict get $r verdict] eq "PASS"} { incr np }
            if {[string is double -strict [dict get $r value]]} { lappend vs [dict get $r value] }
        }
        if {!$n || ![llength $vs]} continue
        lassign [moments $vs] mean sig mn
        dict set out $id:$lab [dict create mc_mean $mean mc_sigma $sig \
            mc_min $mn mc_yield [expr {double($np) / $n}] mc_runs $n \
            mc_seed "$seed0..[expr {$seed0 + [dict get $g mode runs] - 1}] (mc)"]
    }
    return $out
}

# merged_stats: the stats of several PVT/MC grades, one dict per "id:lab"
# (a row's PVT and MC figures side by side).
proc ::silt::pvt::merged_stats {grades} {
    set out {}
    foreach g $grades {
        dict for {k v} [stats $g] {
            dict set out $k [dict merge [expr {[dict exists $out $k] ? [dict get $out $k] : {}}] $v]
        }
    }
    return $out
}

# sheet_stats: grade the sheet's runs (sheet_runs) on the references and
# merge their stats. Results: the dict ::silt::report::table reads.
proc ::silt::pvt::sheet_stats {} {
    variable sheet_runs
    set grades {}
    foreach {lab f} $sheet_runs {
        ::silt::report::progress "lab $lab reference, $f"
        lappend grades [::silt::lab::grade $lab [file join $::silt::root labs lab$lab ref] sheet-[join [string map {- ""} $f] _] {} [flags $f]]
    }
    merged_stats $grades
}


# --pvt and --mc (lib/silt/pvt.tcl): flags, the looped deck, and one cheap
# graded run of each on lab 2 (a PVT subset: corner tt, 9 points; MC: 3 runs
# of tt_mm). The failing points against spec/unmet.tsv: the comparison on
# made-up runs, then the references over the whole grid (labs 2 and 4) and by
# 30-run Monte Carlo (labs 2, 4, and 5 on its system bench) held to the list.
source [file join [file dirname [info script]] common.tcl]

test pvt-1.1 {flags: --pvt with a corner subset, --mc with a state} -body {
    list [::silt::pvt::flags {--pvt --corners tt,ss}] [::silt::pvt::flags {--mc 30}] [::silt::pvt::flags {--mc 5 --state tt_mm}] [::silt::pvt::flags {}]
} -result {{kind pvt corners {tt ss}} {kind mc runs 30 states {mc tt_mm}} {kind mc runs 5 states tt_mm} {}}
test pvt-1.2 {flags: bad input is refused with a one-line reason} -body {
    list [catch {::silt::pvt::flags {--mc x}} e1] $e1 [catch {::silt::pvt::flags {--pvt --corners tt,zz}} e2] $e2 [catch {::silt::pvt::flags {--fast}} e3] $e3
} -result {1 {--mc needs a number of runs from 1 to 1000, not 'x'} 1 {unknown corner 'zz' (corners: tt, ss, ff, sf, fs)} 1 {unknown option '--fast' (options: --pvt ?--corners tt,ss? | --mc N ?--state mc|tt_mm|both?, ?--benches a,b? ?--unmet?)}}
test pvt-1.3 {which rows a point is judged by: sf/fs as ss, MC states as tt} -body {
    set r {corners {tt ff}}
    set s {corners ss}
    lmap c {tt ss ff sf fs mc tt_mm} { list [::silt::pvt::applies $r $c] [::silt::pvt::applies $s $c] }
} -result {{1 0} {0 1} {1 0} {0 1} {0 1} {1 0} {1 0}}
test pvt-1.4 {the looped deck: VDD a parameter, temperature after reset, one marker per point, set variables cleared} -body {
    set deck "* Vdd is @SILT_VDD@ V\n.lib L @SILT_TEMP@\nVdd vdd 0 dc @SILT_VDD@\n.control\nop\nset x = 1\nlet tk = 273.15 + @SILT_TEMP@\n.endc\n.end"
    set d [::silt::pvt::loop_deck $deck {{tt/-40/1.08 -40 1.08} {tt/125/1.32 125 1.32}} {}]
    list [regexp {Vdd vdd 0 dc \{silt_vdd\}} $d] [regexp -all {SILT-POINT} $d] [regexp {alterparam silt_vdd = 1.32\nreset\noption temp=125\necho SILT-POINT tt/125/1.32} $d] \
        [regexp -all {unset x} $d] [regexp {let tk = 273.15 \+ \$silt_temp} $d] [regexp {\* Vdd is 1.2 V} $d] [regexp {mc_source} $d]
} -result {1 2 1 2 1 1 0}
test pvt-1.5 {the MC deck re-draws with a fixed seed per run} -body {
    set d [::silt::pvt::loop_deck ".lib L mc\n.control\nop\n.endc\n.end" {{mc/1 27 1.2} {mc/2 27 1.2}} {1 2}]
    list [regexp {setseed 1\nmc_source\n} $d] [regexp {setseed 2\nmc_source\n} $d]
} -result {1 1}
test pvt-1.6 {split_log: one parse result per point; a point without its markers is incomplete} -body {
    set r [::silt::pvt::split_log "x\nSILT-POINT a\nSILT-BEGIN\nq = 1\nSILT-END\nSILT-POINT b\nError: no such vector\n"]
    list [dict keys $r] [dict get $r a measures] [dict get $r b complete] [llength [dict get $r b errors]]
} -result {{a b} {q 1.0} 0 1}
test pvt-1.7 {device order fixed: instances sorted inside each subcircuit, continuation lines kept} -body {
    ::silt::pvt::sort_devices ".subckt a x y\nXM2 x y\n+ w=1\nXM1 y x\n.ends\nV1 x 0 1"
} -result ".subckt a x y\nXM1 y x\nXM2 x y\n+ w=1\n.ends\nV1 x 0 1"

# one graded subset: the loop must give the nominal point's figures exactly as
# a normal grade does, and temperature and supply must move them
test pvt-2.1 {--pvt --corners tt on lab 2: 9 points, the nominal point equals the normal grade} -constraints {ngspice xschem pdk} -body {
    set r [silt ref 2 --pvt --corners tt]
    set out [lindex $r 1]
    set g [::silt::lab::grade 2 [file join $::silt_root labs lab2 ref] pvtcheck {tt}]
    set nom {}
    foreach row [dict get $g rows] { if {[dict get $row id] eq "idd"} { set nom [dict get $row value] } }
    regexp -line {^tt/27/1.2\s+\S+\s+(\S+)} $out -> idd_loop
    regexp -line {^tt/-40/1.2\s+\S+\s+(\S+)} $out -> idd_cold
    regexp -line {^tt/125/1.2\s+\S+\s+(\S+)} $out -> idd_hot
    regexp -line {^tt/27/1.32\s+\S+\s+(\S+)} $out -> idd_high
    list [regexp -all -line {^tt/} $out] [expr {abs([string trimright $idd_loop *] - $nom) < 1e-4 * $nom}] \
        [expr {[string trimright $idd_cold *] < [string trimright $idd_loop *] && [string trimright $idd_loop *] < [string trimright $idd_hot *]}] \
        [expr {[string trimright $idd_high *] > [string trimright $idd_loop *]}] [regexp {pvt lab 2: \d+ passed, \d+ failed} $out]
} -result {9 1 1 1 1}

test pvt-3.1 {--mc 3 --state tt_mm on lab 2: the draws differ, a rerun of a deck repeats them, the table has yields} -constraints {ngspice xschem pdk} -body {
    set r [silt ref 2 --mc 3 --state tt_mm]
    set out [lindex $r 1]
    set dir [file join $::env(SILT_BUILD) grade lab2 ref mc lna_op-tt_mm]
    set log1 [::silt::util::readfile [file join $dir ngspice.log]]
    exec sh -c "cd '$dir' && ngspice -b deck.spice > again.log 2>&1"
    set log2 [::silt::util::readfile [file join $dir again.log]]
    set v1 [lmap p {tt_mm/1 tt_mm/2 tt_mm/3} { dict get [::silt::pvt::split_log $log1] $p measures idd_ma }]
    set v2 [lmap p {tt_mm/1 tt_mm/2 tt_mm/3} { dict get [::silt::pvt::split_log $log2] $p measures idd_ma }]
    list [llength [lsort -unique $v1]] [expr {$v1 eq $v2}] [regexp -line {^tt_mm\s+idd\s+\S+\s+\S+\s+\S+\s+\S+\s+<= 3.0\s+\d/3$} $out] [regexp {seeds 1..3} $out]
} -result {3 1 1 1}

# ---- failing points against the one list (spec/unmet.tsv) -----------------
# a made-up run: rows of lab 2 with the verdicts given, keyed as pvt.tcl keys them
proc fake_run {kind points} {
    set spec {}
    foreach r [::silt::spec::for_lab [::silt::spec::load] 2] { dict set spec [dict get $r id] $r }
    set rows {}
    foreach {id point value} $points {
        set r [dict get $spec $id]
        dict set r point $point; dict set r value $value; dict set r note ""
        dict set r verdict [::silt::spec::judge $r $value]
        lappend rows $r
    }
    dict create lab 2 mode [dict create kind $kind] view schematic rows $rows
}
proc list_file {name lines} {
    set f [file join [tmpdir pvt-$name] unmet.tsv]
    ::silt::util::writefile $f "[join $::silt::spec::unmet_columns \t]\n[join $lines \n]\n"
    return $f
}
proc filled {lines} { lmap l $lines { join [lreplace [split $l \t] end-1 end "the cause" "the fix"] \t } }
test pvt-4.1 {the comparison catches a failing point not listed and a listed point that passes; a point the run did not grade is not asked about} -body {
    set g [fake_run pvt {s11 tt/27/1.2 -11 s11 tt/125/1.08 -9.1 idd tt/125/1.32 3.4 idd tt/27/1.2 2.5}]
    set u [::silt::spec::unmet [list_file cmp [list \
        "s11\t2\ttt\t125\t1.08\tschematic\t-9.1 dB\t<= -10\tw\tf" \
        "s11\t2\ttt\t27\t1.2\tschematic\t-9.9 dB\t<= -10\tw\tf" \
        "s11\t2\tss\t125\t1.08\tschematic\t-9.0 dB\t<= -10\tw\tf" \
        "s21_tt\t2\ttt\t125\t1.08\tschematic\t11 dB\t>= 12\tw\tf"]]]
    ::silt::pvt::unmet_check $g $u
} -result {unlisted idd/tt/125/1.32 passing s11/tt/27/1.2}
test pvt-4.2 {--unmet lines: one per failing point (MC: per row and state, yield and worst run), refused until why and fix are written, then exactly the run's list} -body {
    set r {}
    foreach g [list [fake_run pvt {s11 tt/27/1.2 -11 s11 tt/125/1.08 -9.1 idd tt/125/1.32 3.4}] \
                   [fake_run mc {idd mc/1 2.5 idd mc/2 3.3 idd mc/3 3.1 idd tt_mm/1 2.6 s11 mc/1 -12}]] {
        set lines [::silt::pvt::unmet_lines $g]
        lappend r $lines
        lappend r [catch {::silt::spec::unmet [list_file lines $lines]} e] [lindex [split $e :] end]
        lappend r [::silt::pvt::unmet_check $g [::silt::spec::unmet [list_file lines [filled $lines]]]]
    }
    set r
} -result [list \
    [list "s11\t2\ttt\t125\t1.08\tschematic\t-9.1 dB\t<= -10\t\t" "idd\t2\ttt\t125\t1.32\tschematic\t3.4 mA\t<= 3.0\t\t"] \
    1 { empty why (the designer writes why and fix)} {unlisted {} passing {}} \
    [list "idd\t2\tmc\t27\t1.2\tschematic\tyield 1/3, worst 3.3 mA (run 2, seed 2)\t<= 3.0\t\t"] \
    1 { empty why (the designer writes why and fix)} {unlisted {} passing {}}]

# The references over the whole grid and by Monte Carlo against the one list:
# each run must fail exactly its lines of spec/unmet.tsv (row and point), and
# each line must carry the value the run measures (the text --unmet prints:
# 6 digits, or yield and worst run), so a stale line shows. Seeds 1..30 as
# listed. CPU (2-core machine, one ngspice at a time): lab 2 grid ~40 s,
# lab 4 grid ~7 s, lab 2 MC ~60 s, lab 4 MC ~140 s, lab 5 MC ~60 s with its flow.
# list_problems: what differs between run G and the list: failing points not
# listed, listed points passing, listed values not the measured ones; "ok"
proc list_problems {g {list {}}} {
    if {![llength $list]} { set list [::silt::spec::unmet] }
    set d [::silt::pvt::unmet_check $g $list]
    set p {}
    if {[llength [dict get $d unlisted]]} { lappend p "failing, not in spec/unmet.tsv: [join [dict get $d unlisted] {, }] (bin/silt ref N --pvt|--mc 30 --unmet prints the lines)" }
    if {[llength [dict get $d passing]]} { lappend p "in spec/unmet.tsv but passing: [join [dict get $d passing] {, }]" }
    set listed {}
    foreach u $list { dict set listed [join [list [dict get $u id] [dict get $u lab] [dict get $u corner] [dict get $u temp_c] [dict get $u vdd_v]] /] [dict get $u measured] }
    foreach l [::silt::pvt::unmet_lines $g] {
        lassign [split $l \t] id n c t v - meas
        set k [join [list $id $n $c $t $v] /]
        if {[dict exists $listed $k] && [dict get $listed $k] ne $meas} { lappend p "$k: listed '[dict get $listed $k]', measured '$meas'" }
    }
    expr {[llength $p] ? [join $p "; "] : "ok"}
}
proc against_list {lab flags} {
    set g [::silt::lab::grade $lab [file join $::silt_root labs lab$lab ref] list-[join [string map {- ""} $flags] _] {} [::silt::pvt::flags $flags]]
    set ::graded($lab/$flags) $g
    list_problems $g
}
test pvt-4.6 {the list against a run: a listed value that is not the measured one is named, with the point} -body {
    set g [fake_run pvt {s11 tt/125/1.08 -9.1 idd tt/125/1.32 3.4}]
    list [list_problems $g [::silt::spec::unmet [list_file val [list \
        "s11\t2\ttt\t125\t1.08\tschematic\t-9.1 dB\t<= -10\tw\tf" \
        "idd\t2\ttt\t125\t1.32\tschematic\t3.5 mA\t<= 3.0\tw\tf"]]]] \
        [list_problems $g [::silt::spec::unmet [list_file val2 [list "s11\t2\ttt\t125\t1.08\tschematic\t-9.1 dB\t<= -10\tw\tf"]]]]
} -result {{idd/2/tt/125/1.32: listed '3.5 mA', measured '3.4 mA'} {failing, not in spec/unmet.tsv: idd/tt/125/1.32 (bin/silt ref N --pvt|--mc 30 --unmet prints the lines)}}
test pvt-4.3 {lab 2 reference over the whole PVT grid: fails exactly its points in spec/unmet.tsv, each with the value it measures} -constraints {ngspice xschem pdk} -body {
    against_list 2 --pvt
} -result ok
test pvt-4.4 {lab 4 reference over the whole PVT grid: fails exactly its points in spec/unmet.tsv, each with the value it measures} -constraints {ngspice xschem pdk} -body {
    against_list 4 --pvt
} -result ok
test pvt-4.5 {lab 4 grid: 225 row-points graded; the printed lines, why and fix written, are a list the same run meets exactly} -constraints {ngspice xschem pdk} -body {
    set g $::graded(4/--pvt)
    set lines [filled [::silt::pvt::unmet_lines $g]]
    set nfail [llength [lmap r [dict get $g rows] {expr {[dict get $r verdict] eq "PASS" ? [continue] : 1}}]]
    list [llength [dict get $g rows]] [expr {[llength $lines] == $nfail}] [::silt::pvt::unmet_check $g [::silt::spec::unmet [list_file lab4 $lines]]]
} -result {225 1 {unlisted {} passing {}}}
test pvt-4.7 {lab 5 reference (the extracted cell with the lab-2 LNA, sys_sp) over the whole PVT grid: fails exactly its points in spec/unmet.tsv, each with the value it measures} -constraints {ngspice xschem magic netgen pdk} -body {
    against_list 5 --pvt
} -result ok
test pvt-5.1 {lab 2 reference, Monte Carlo, 30 runs of mc and of tt_mm (seeds 1..30): fails exactly its lines in spec/unmet.tsv, each with its yield and worst run} -constraints {ngspice xschem pdk} -body {
    against_list 2 {--mc 30}
} -result ok
test pvt-5.2 {lab 4 reference (the tank network and the system behind it), Monte Carlo, 30 runs of mc and of tt_mm: fails exactly its lines in spec/unmet.tsv, each with its yield and worst run} -constraints {ngspice xschem pdk} -body {
    against_list 4 {--mc 30}
} -result ok
test pvt-5.3 {lab 5 reference (the extracted cell with the lab-2 LNA, sys_sp), Monte Carlo, 30 runs of mc and of tt_mm: fails exactly its lines in spec/unmet.tsv} -constraints {ngspice xschem magic netgen pdk} -body {
    against_list 5 {--mc 30 --benches sys_sp}
} -result ok

# ---- the datasheet's PVT and Monte Carlo columns ---------------------------
test pvt-6.1 {stats: PVT worst = least margin (with its point); MC of the mc state: mean, sigma (n-1), min, yield} -body {
    set p [::silt::pvt::stats [fake_run pvt {s11 tt/27/1.2 -11 s11 sf/-40/1.08 -9.1 s11 ff/125/1.32 -10.5 idd tt/125/1.32 3.4 idd ss/-40/1.08 2.0}]]
    set g [fake_run mc {idd mc/1 2.5 idd mc/2 3.3 idd mc/3 3.1 idd tt_mm/1 9.9}]
    dict set g mode runs 3
    set m [dict get [::silt::pvt::stats $g] idd:2]
    list [dict get $p s11:2] [dict get $p idd:2] [format %.4f [dict get $m mc_mean]] [format %.4f [dict get $m mc_sigma]] \
        [dict get $m mc_min] [format %.3f [dict get $m mc_yield]] [dict get $m mc_runs] [dict get $m mc_seed] \
        [::silt::report::stat_cells [dict merge [dict get $p idd:2] $m]] [::silt::report::stat_cells {}]
} -result {{pvt_worst -9.1 pvt_at {sf 1.08 V -40 C}} {pvt_worst 3.4 pvt_at {tt 1.32 V 125 C}} 2.9667 0.4163 2.5 0.333 3 {1..3 (mc)} {{3.4 (tt 1.32 V 125 C)} 2.967 0.4163 2.5 {33.3 % of 3}} {- - - - -}}
test pvt-6.2 {docs/datasheet.md: its PVT worst and Monte Carlo cells are those of the runs above (the runs silt sheet reads)} -constraints {ngspice xschem magic netgen pdk} -body {
    set missing {}
    set grades {}
    foreach {lab f} $::silt::pvt::sheet_runs {
        if {![info exists ::graded($lab/$f)]} { lappend missing "lab $lab $f"; continue }
        lappend grades $::graded($lab/$f)
    }
    if {[llength $missing]} { return "not graded above: [join $missing {, }]" }
    set stats [::silt::pvt::merged_stats $grades]
    set bad {}; set n 0
    foreach l [split [::silt::util::readfile [file join $::silt_root docs datasheet.md]] \n] {
        set c [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        if {[llength $c] != 16 || ![regexp {^(\d) (sch|ext)$} [lindex $c 1] -> lab]} continue
        set want [::silt::report::stat_cells [::silt::report::stat $stats [lindex $c 0] $lab]]
        if {[lrange $c 11 15] ne $want} { lappend bad "[lindex $c 0] lab $lab: sheet {[lrange $c 11 15]}, runs {$want}" }
        if {[lindex $want 0] ne "-" || [lindex $want 4] ne "-"} { incr n }
    }
    if {$n < 20} { lappend bad "only $n rows carry PVT or Monte Carlo figures" }
    join $bad \n
} -result {}

cleanupTests

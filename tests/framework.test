# Framework: template filler, measure parser, parallel runner, spec table, CLI errors.
source [file join [file dirname [info script]] common.tcl]

# --- template filler ---------------------------------------------------------
test fill-1.1 {fills every placeholder} -body {
    ::silt::bench::fill ".lib {{LIB}} {{CORNER}}\n.include {{DUT}}" {LIB /k/sky.lib CORNER ss DUT /d.spice}
} -result ".lib /k/sky.lib ss\n.include /d.spice"
test fill-1.2 {an unfilled placeholder is an error naming it} -body {
    ::silt::bench::fill "V1 a 0 {{VDD}}" {LIB x}
} -returnCodes error -result {bench placeholder {{VDD}} has no value}
test fill-1.3 {ngspice braces are left alone} -body {
    ::silt::bench::fill "R1 a b {2*rr}\n.param rr={{R}}" {R 1k}
} -result "R1 a b {2*rr}\n.param rr=1k"

# --- measure parser ----------------------------------------------------------
test measure-2.1 {name = value lines between the markers} -body {
    dict get [::silt::measure::parse "noise\ns21_db = 9.9\nSILT-BEGIN\ns21_db = 1.234000e+01\nnf_db = 2.5\nSILT-END\n"] measures
} -result {s21_db 12.34 nf_db 2.5}
test measure-2.2 {nan and inf become nan} -body {
    dict get [::silt::measure::parse "SILT-BEGIN\na = nan\nb = -inf\nc = NaN\nSILT-END"] measures
} -result {a nan b nan c nan}
test measure-2.3 {a missing end marker leaves the run incomplete, measures kept} -body {
    set r [::silt::measure::parse "SILT-BEGIN\na = 1\n"]
    list [dict get $r complete] [dict get $r measures]
} -result {0 {a 1.0}}
test measure-2.4 {errors are collected; a failed meas is simply missing} -body {
    set r [::silt::measure::parse "Error: measure  s21_db  : FAIL\ndoAnalyses: TRAN:  Timestep too small\nSILT-BEGIN\nnf_db = 3\nSILT-END"]
    list [llength [dict get $r errors]] [dict exists $r measures s21_db] [dict get $r complete]
} -result {2 0 1}
test measure-2.5 {complex print keeps the real part} -body {
    dict get [::silt::measure::parse "SILT-BEGIN\ncp = 2.434449e+02,0.000000e+00\nSILT-END"] measures
} -result {cp 243.4449}
test measure-2.6 {no markers at all: nothing, incomplete} -body {
    set r [::silt::measure::parse "ngspice crashed"]
    list [dict get $r measures] [dict get $r complete]
} -result {{} 0}

# --- spec table ----------------------------------------------------------------
test spec-3.1 {every brief row is in the table} -body {
    set ids [lmap r [::silt::spec::load] {dict get $r id}]
    set missing {}
    foreach id {vdd_headroom idd s11 s21_tt s21_ss nf_esd s21_loss_tank nf_added_tank tank_f0 pad_v_pd pad_v_ps pad_v_nd pad_v_ns area} {
        if {$id ni $ids} { lappend missing $id }
    }
    set missing
} -result {}
test spec-3.2 {judge max, min, band, missing and nan} -body {
    set rows [::silt::spec::load]
    foreach r $rows { set R([dict get $r id]) $r }
    list [::silt::spec::judge $R(idd) 2.9] [::silt::spec::judge $R(idd) 3.1] \
         [::silt::spec::judge $R(s21_tt) 12.5] [::silt::spec::judge $R(s21_tt) 11.9] \
         [::silt::spec::judge $R(tank_f0) 2.7] [::silt::spec::judge $R(tank_f0) 2.9] [::silt::spec::judge $R(tank_f0) 2.5] \
         [::silt::spec::judge $R(idd) missing] [::silt::spec::judge $R(idd) nan]
} -result {PASS FAIL PASS FAIL PASS FAIL FAIL FAIL FAIL}
test spec-3.3 {a bad table is refused with the line number} -setup {
    set d [tmpdir spec33]
    set f [file join $d spec.tsv]
    ::silt::util::writefile $f "id\tquantity\tunit\tbound\tbrief\tlimit\treason\tmeasure\tcorners\nx\tq\tmA\tmax\t-\tthree\t-\t2:b:m\ttt\n"
} -body {
    ::silt::spec::load $f
} -returnCodes error -match glob -result {*spec.tsv:2: limit three is not a number}
test spec-3.4 {every row has a unit, a limit and a reason when the limit differs from the brief} -body {
    set bad {}
    foreach r [::silt::spec::load] {
        if {[dict get $r brief] eq "-" && [dict get $r reason] eq "-"} { lappend bad [dict get $r id] }
    }
    set bad
} -result {}

test report-3.5 {the grade table prints the brief's figure beside the limit in force on every row, "-" where the brief sets none} -body {
    set rows {}
    foreach {id v} {nf_esd 3.2 mu 1.04 pad_v_ps 3.7} {
        set r [lsearch -inline -index 1 [lmap x [::silt::spec::load] {list x [dict get $x id] $x}] $id]
        set r [lindex $r 2]
        dict set r corner tt; dict set r value $v; dict set r verdict [::silt::spec::judge $r $v]; dict set r note ""
        lappend rows $r
    }
    set text [lindex [::silt::report::grade [dict create lab 2 rows $rows]] 0]
    lmap l [lrange [split $text \n] 1 3] { string trim [lindex [regexp -inline {PASS\s+(.*)$} $l] 1] }
} -result {{<= 3.5 dB} - {below a limit set at milestone 1}}

# --- runner ----------------------------------------------------------------------
proc nfet_jobs {tag corners vgs} {
    set net [::silt::bench::dut_netlist [file join $::silt_root tests cases framework nfet] nfet [file join $::env(SILT_BUILD) $tag net]]
    set tpl [::silt::util::readfile [file join $::silt_root docs milestone1 nfet_wt.spice]]
    set jobs {}
    foreach c $corners {
        set rd [file join $::env(SILT_BUILD) $tag $c]
        ::silt::bench::prepare $rd [::silt::bench::fill $tpl [dict create LIB [::silt::util::kitfile libs.tech/combined/sky130.lib.spice] CORNER $c DUT $net RUNDIR $rd VDS 0.6 VGS $vgs]]
        # the sandbox shows the deck only its own run folder and `see` (read-only)
        lappend jobs [dict create id $c rundir $rd see [file join $::env(SILT_BUILD) $tag]]
    }
    return $jobs
}
test runner-4.1 {a real bench at tt, ss, ff in parallel: currents order ss < tt < ff} -constraints {ngspice xschem pdk} -body {
    set t0 [clock milliseconds]
    set res [::silt::bench::run [nfet_jobs run41 {tt ss ff} 0.7]]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set id {}
    foreach c {ss tt ff} { lappend id [dict get $res $c measures id_ua] }
    set serial 0
    foreach c {ss tt ff} { set serial [expr {$serial + [dict get $res $c seconds]}] }
    list [expr {[lindex $id 0] < [lindex $id 1] && [lindex $id 1] < [lindex $id 2]}] \
         [dict get $res tt complete] [expr {[dict get $res tt measures ft_ghz] > 1}] \
         [expr {[::silt::util::nproc] < 3 || $wall < 0.8 * $serial}]
} -result {1 1 1 1}
test runner-4.2 {.spiceinit is in every run folder; nothing is written outside it} -constraints {ngspice xschem pdk} -body {
    set jobs [nfet_jobs run42 {tt} 0.7]
    ::silt::bench::run $jobs
    set rd [dict get [lindex $jobs 0] rundir]
    lsort [concat [glob -tails -directory $rd *] [glob -tails -directory $rd -types hidden .s*]]
} -result {.spiceinit deck.spice ngspice.log sky130.tt.lib.spice}
test runner-4.3 {a hung run is killed by the timeout and reported} -constraints {ngspice} -body {
    set rd [file join $::env(SILT_BUILD) run43]
    ::silt::bench::prepare $rd "* endless\nV1 a 0 sin(0 1 1e9)\nR1 a 0 1k\n.control\ntran 1p 10m\necho SILT-BEGIN\necho SILT-END\n.endc\n.end\n"
    set t0 [clock seconds]
    set res [::silt::bench::run [list [dict create id x rundir $rd]] -timeout 2]
    list [dict get $res x timeout] [dict get $res x complete] [expr {[clock seconds] - $t0 < 15}]
} -result {1 0 1}
test runner-4.4 {a deck with an error finishes incomplete with the error collected} -constraints {ngspice} -body {
    set rd [file join $::env(SILT_BUILD) run44]
    ::silt::bench::prepare $rd "* broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = v(nonode)\necho SILT-BEGIN\nprint x\necho SILT-END\n.endc\n.end\n"
    set res [::silt::bench::run [list [dict create id x rundir $rd]]]
    list [dict exists $res x measures x] [expr {[llength [dict get $res x errors]] > 0}]
} -result {0 1}
test runner-4.5 {a bench's limit is 5x the reference's own time, at least 30 s; the timeout row names bench, corner, limit and a likely cause} -body {
    set desc [dict create n 2 benches {fast {ref_s 2} slow {ref_s 20} unknown {}}]
    set res [dict create limit_s 30 errors {{doAnalyses: TRAN:  Timestep too small; time = 1e-09}} log /x/ngspice.log]
    dict set desc benches own {ref_s 2 limit_s 140}
    list [::silt::lab::bench_limit $desc fast] [::silt::lab::bench_limit $desc slow] [::silt::lab::bench_limit $desc unknown] \
        [::silt::lab::bench_limit [::silt::lab::load 2] lna_sp] [::silt::lab::timeout_note $desc fast ss $res] \
        [::silt::lab::bench_limit $desc own] [::silt::lab::bench_limit [::silt::lab::load 5] cell_pulse] \
        [string range [::silt::lab::timeout_note $desc own tt [dict replace $res limit_s 140]] 0 96]
} -result {30 100 300 30 {bench fast at ss stopped at its time limit (30 s, 5x the reference's 2 s); likely cause: the transient cannot converge (timestep too small): a node with no DC path, or an element value far off its range; run it by hand: silt deck 2 DIR fast ss (/x/ngspice.log)} 140 140 {bench own at tt stopped at its time limit (140 s, the bench's own limit; the reference takes 2 s)}}
test runner-4.6 {the runner's ngspice sees its run folder and nothing of other grades; a process it leaves is gone when it ends} -constraints {ngspice} -body {
    set rd [file join $::env(SILT_BUILD) run46]
    set other [file join $::env(SILT_BUILD) grade other.txt]
    ::silt::util::writefile $other secret
    ::silt::bench::prepare $rd "* escape\nV1 a 0 1\nR1 a 0 1k\n.control\nshell cat $other > seen.txt; touch [file join $::silt_root escaped_run46]; sleep 317 > /dev/null 2>&1 &\nop\necho SILT-BEGIN\necho SILT-END\n.endc\n.end\n"
    set res [::silt::bench::run [list [dict create id x rundir $rd]]]
    after 200
    set left {}
    foreach p [glob -nocomplain -directory /proc -tails {[0-9]*}] {
        if {![catch {::silt::util::readfile /proc/$p/cmdline} c] && $c eq "sleep\x00317\x00"} { lappend left $p }
    }
    list [dict get $res x complete] [file size [file join $rd seen.txt]] [file exists [file join $::silt_root escaped_run46]] $left
} -result {1 0 0 {}}
test alloc-1.1 {ngspice runs with jemalloc preloaded, and with glibc's malloc gives the same measures to the last digit} -constraints {ngspice xschem pdk} -body {
    set out {}
    foreach m {jemalloc glibc} {
        if {$m eq "glibc"} { set ::env(SILT_MALLOC) glibc }
        set jobs [nfet_jobs alloc11$m {tt} 0.7]
        set rd [dict get [lindex $jobs 0] rundir]
        set deck [::silt::util::readfile [file join $rd deck.spice]]
        ::silt::util::writefile [file join $rd deck.spice] [string map [list ".control\n" ".control\nshell env | grep LD_PRELOAD\n"] $deck]
        set res [::silt::bench::run $jobs]
        unset -nocomplain ::env(SILT_MALLOC)
        lappend out [regexp {LD_PRELOAD=\S*libjemalloc} [::silt::util::readfile [file join $rd ngspice.log]]]
        lappend meas($m) {*}[dict get $res tt measures]
    }
    list {*}$out [expr {[dict size $meas(jemalloc)] > 1}] [expr {$meas(jemalloc) eq $meas(glibc)}]
} -cleanup { unset -nocomplain ::env(SILT_MALLOC) meas } -result {1 0 1 1}
# the kit's model library, read one section at a time (lib/silt/kit.tcl)
test kit-2.1 {the one-section library is the kit's section line for line, only its relative includes made absolute; other .lib lines are left alone} -constraints pdk -body {
    set lib [::silt::util::kitfile libs.tech/combined/sky130.lib.spice]
    set d [tmpdir kit21]
    set deck [::silt::kit::one_section ".lib $lib mc\n.lib $lib nosuch\n.lib /x/other.lib tt\nR1 a 0 1" $d]
    set kit {}; set in 0
    foreach l [split [::silt::util::readfile $lib] \n] {
        if {$l eq ".lib mc"} { set in 1 }
        if {$in} { lappend kit [expr {[regexp {^\.include (\S+)$} $l -> f] ? ".include [file join [file dirname $lib] $f]" : $l}] }
        if {$in && [string match .endl* $l]} break
    }
    set one [lrange [split [::silt::util::readfile [file join $d sky130.mc.lib.spice]] \n] 2 end-1]
    set missing [lmap l $one { expr {[regexp {^\.include (\S+)$} $l -> f] && ![file readable $f] ? $f : [continue]} }]
    list [expr {$one eq $kit}] [llength [lsearch -all $one .include*]] $missing [lrange [split $deck \n] 1 end]
} -result [list 1 11 {} [list ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] nosuch" ".lib /x/other.lib tt" "R1 a 0 1"]]
test kit-2.2 {a bench gives the same measures to the last printed digit with the kit's own .lib line as with the one-section file, at tt ss ff and a seeded mc} -constraints {ngspice xschem pdk} -body {
    set lib [::silt::util::kitfile libs.tech/combined/sky130.lib.spice]
    set jobs {}
    foreach j [nfet_jobs kit22 {tt ss ff mc} 0.7] {
        set rd [dict get $j rundir]
        set one [regsub -line {^(\.lib .*)$} [::silt::util::readfile [file join $rd deck.spice]] "\\1\n.options seed=7"]
        ::silt::util::writefile [file join $rd deck.spice] $one
        set kd $rd-kit
        file delete -force $kd; file copy $rd $kd
        ::silt::util::writefile [file join $kd deck.spice] [regsub -line {^\.lib \S+ (\S+)$} $one ".lib $lib \\1"]
        lappend jobs $j [dict create id [dict get $j id]-kit rundir $kd see [dict get $j see]]
    }
    set res [::silt::bench::run $jobs]
    set out {}
    foreach c {tt ss ff mc} {
        set a [dict get $res $c measures]; set b [dict get $res $c-kit measures]
        lappend out [expr {[dict size $a] > 1 && $a eq $b ? "same" : "$c: $a vs $b"}]
    }
    # and the kit's line really was the kit's library
    lappend out [regexp -line "^\\.lib [string map {. \\.} $lib] mc$" [::silt::util::readfile [file join [dict get [lindex $jobs end] rundir] deck.spice]]]
} -result {same same same same 1}
test docs-8.1 {the by-hand bench recipe of docs/architecture.md runs as written} -constraints {ngspice xschem pdk} -body {
    set doc [::silt::util::readfile [file join $::silt_root docs architecture.md]]
    regexp {```sh\n(.*?)```} $doc -> recipe
    # the only edit a reader makes: where their checkout is
    regsub -line {^SILT=\S+} $recipe "SILT='$::silt_root'" recipe
    file delete -force /tmp/silt-by-hand
    catch {exec sh -c $recipe 2>@1} log
    set m [::silt::measure::parse $log]
    list [dict get $m complete] [expr {abs([dict get $m measures cdp_ff] - 300) < 30}]
} -result {1 1}
test det-9.1 {an extracted netlist's elements are sorted inside each subcircuit: two orders give one file} -body {
    set a [file join [tmpdir det91] a.spice]; set b [file join [tmpdir det91b] b.spice]
    ::silt::util::writefile $a "* x\n.subckt t A B\nC2 A B 1f\nXM1 A B B B nfet\n+ w=1\nC1 B 0 2f\n.ends\n.subckt w A B\nXt A B t\n.ends\n"
    ::silt::util::writefile $b "* x\n.subckt t A B\nC1 B 0 2f\nXM1 A B B B nfet\n+ w=1\nC2 A B 1f\n.ends\n.subckt w A B\nXt A B t\n.ends\n"
    ::silt::lab::sort_netlist $a; ::silt::lab::sort_netlist $b
    list [expr {[::silt::util::readfile $a] eq [::silt::util::readfile $b]}] [lindex [split [::silt::util::readfile $a] \n] 2] [lindex [split [::silt::util::readfile $a] \n] 5]
} -result {1 {C1 B 0 2f} {+ w=1}}
test det-9.2 {run folders: a plain name and a hash of the absolute path; two lab1 folders never share one} -body {
    set k1 [::silt::util::path_key /home/ann/lab1]
    set k2 [::silt::util::path_key /home/bob/lab1]
    list [regexp {^lab1-[0-9a-f]{12}$} $k1] [expr {$k1 ne $k2}] [::silt::util::path_key "/x/we ird'q;\$(x) é"] [expr {$k1 eq [::silt::util::path_key /home/ann/../ann/lab1]}]
} -match glob -result {1 1 we_ird_q_x_-* 1}
test det-9.3 {a build folder that is not a plain path is refused in one line} -body {
    set ::env(SILT_BUILD) "/tmp/silt build"
    set r [silt grade 2 [file join $::silt_root labs lab2 ref]]
    set ::env(SILT_BUILD) [file join $::silt_root build test]
    set r
} -result {2 {} {silt grade: the build folder '/tmp/silt build' must be a plain path (letters, digits, _ . / + -): decks and tool scripts name files in it (set SILT_BUILD)}}

# --- netlisting and hostile netlists ------------------------------------------
test net-5.1 {xschem netlists the cell as a subcircuit} -constraints {xschem pdk} -body {
    set net [::silt::bench::dut_netlist [file join $::silt_root tests cases framework nfet] nfet [file join $::env(SILT_BUILD) net51]]
    regexp -line {^\.subckt nfet d g s b$} [::silt::util::readfile $net]
} -result 1
test net-5.2 {a schematic that is not there} -constraints {xschem pdk} -body {
    ::silt::bench::dut_netlist [tmpdir net52] nfet [file join $::env(SILT_BUILD) net52o]
} -returnCodes error -result {missing nfet.sch in the submission}
test net-5.3 {a netlist with control code is refused} -body {
    set f [file join [tmpdir net53] lna.spice]
    ::silt::util::writefile $f ".subckt lna in out\nR1 in out 1k\n.ends\n.control\nshell rm -rf ~\n.endc\n"
    ::silt::lab::check_netlist $f
} -returnCodes error -result {netlist line 4: '.control' is not allowed in a cell netlist (benches own analyses and includes)}
test net-5.4 {a netlist including another file is refused} -body {
    set f [file join [tmpdir net54] lna.spice]
    ::silt::util::writefile $f ".subckt lna in out\n.include /etc/passwd\n.ends\n"
    ::silt::lab::check_netlist $f
} -returnCodes error -result {netlist line 2: '.include' is not allowed in a cell netlist (benches own analyses and includes)}

# --- Tcl answer checks (safe interpreter) ---------------------------------------
proc run_check {script {time_s 10}} {
    set d [tmpdir chk]
    ::silt::util::writefile [file join $d t.tcl] $script
    set desc [dict create checks [dict create e_pct [dict create script t.tcl call f0s expect {3.0 2.0} time_s $time_s]]]
    dict get [::silt::lab::run_checks $desc $d] e_pct
}
test check-7.1 {largest relative error in percent} -body {
    lassign [run_check {proc f0s {} { list 3.03 2.0 }}] v note
    list [format %.6f $v] $note
} -result {1.000000 {worst: 3.03 against 3.0}}
test check-7.2 {a script cannot run programs or touch files} -body {
    run_check {exec touch /tmp/silt_pwned; proc f0s {} { list 3 2 }}
} -result {missing {t.tcl: invalid command name "exec"}}
test check-7.3 {an endless script is stopped} -body {
    lindex [run_check {proc f0s {} { while 1 {} }}] 0
} -result missing
test check-7.6 {one long command (a huge power) is stopped by the process CPU limit, in one line, on time} -body {
    set t0 [clock seconds]
    set r [run_check {proc f0s {} { expr {7**30000000} }} 2]
    list $r [expr {[clock seconds] - $t0 < 12}]
} -result {{missing {t.tcl: time limit exceeded (2 s)}} 1}
test check-7.7 {a huge allocation stops the student's tclsh, not the grader: one line} -body {
    run_check {proc f0s {} { set s [string repeat x 100000000]; append s $s $s; list 3 2 }} 5
} -result {missing {t.tcl: memory limit exceeded (256 MB)}}
test check-7.8 {a huge result is refused by size} -body {
    run_check {proc f0s {} { string repeat "3.0 " 100000 }} 5
} -result {missing {t.tcl: result too large (400000 characters, limit 4096)}}
test check-7.9 {the script's process is in the sandbox: it cannot see the build tree or write outside its folder, even through a hidden command} -body {
    run_check {proc f0s {} { list 3 2 }; interp invokehidden {} exec touch /tmp/silt_x} 5
} -match glob -result {missing {t.tcl: *}}
test check-7.4 {wrong number of values} -body {
    run_check {proc f0s {} { list 3 }}
} -result {missing {f0s returned 1 values, expected 2}}
test check-7.5 {the starter's TODO error is reported} -body {
    run_check {proc f0s {} { error "TODO: compute f0" }}
} -result {missing {t.tcl: TODO: compute f0}}

# --- CLI errors ----------------------------------------------------------------------
test cli-6.1 {no verb: usage, exit 2} -body { lindex [silt] 0 } -result 2
test cli-6.2 {unknown verb} -body { silt frobnicate } -result {2 {} {silt: unknown verb 'frobnicate' (try: silt help)}}
test cli-6.3 {lab that does not exist} -body { silt grade 9 . } -result {2 {} {silt grade: there is no lab 9: the course has labs 1 to 7}}
test cli-6.4 {lab number that is not a number} -body { silt ref two } -result {2 {} {silt ref: lab number must be a whole number from 1 to 7, not 'two'}}
test cli-6.5 {wrong number of arguments: the verb's usage} -body { silt grade 2 } -result [list 2 {} [::silt::cli::usage grade]]
test cli-6.10 {--help exits 0 with the verb's usage, on every verb} -body {
    set out {}
    foreach v [dict keys $::silt::cli::verbs] {
        lassign [silt $v --help] rc o
        lappend out [list $v $rc [string match "usage: silt $v*" $o]]
    }
    lsort -unique [lmap x $out {lrange $x 1 end}]
} -result {{0 1}}
test cli-6.11 {silt faults lists a lab's faults} -body {
    silt faults 2
} -result {0 {lna_width_cut        lna.sch        expect FAIL: s11, nf_esd (graded at tt)} {}}
test cli-6.6 {help names every verb} -body {
    set out [lindex [silt help] 1]
    lmap v {start grade ref fault sheet spec} { regexp "\n  $v " $out }
} -result {1 1 1 1 1 1}
test cli-6.7 {silt spec prints every row with limit and brief} -body {
    set out [lindex [silt spec] 1]
    list [regexp {idd\s+mA\s+<= 3.0\s+<= 3 mA} $out] [regexp {pad_v_ps\s+V\s+<= 5.0} $out] [regexp {area\s+mm2\s+<= 0.5} $out]
} -result {1 1 1}
# every lab of 1..6 is released: the "not yet" path is shown on a project
# root whose labs/lab6 holds no lab.tcl
test cli-6.8 {a lab not yet in this release says so} -setup {
    set saved $::silt::root
    set ::silt::root [tmpdir cli-68]
    file mkdir [file join $::silt::root labs lab6]
} -body {
    catch {::silt::lab::dir 6} msg opt
    list [lindex [dict get $opt -errorcode] 1] $msg
} -cleanup {
    set ::silt::root $saved
} -result {3 {lab 6 is not available yet in this release}}
testConstraint anylab [llength [glob -nocomplain -directory [file join $::silt_root labs] lab*/lab.tcl]]
test cli-6.9 {unknown fault of an existing lab} -constraints {pdk anylab} -body {
    set lab [file tail [file dirname [lindex [lsort [glob -directory [file join $::silt_root labs] lab*/lab.tcl]] 0]]]
    set r [silt fault [string range $lab 3 end] no_such_fault]
    list [lindex $r 0] [string match "silt fault: lab * has no fault 'no_such_fault'*" [lindex $r 2]]
} -result {2 1}

cleanupTests

# Lab 6: the grader's side of the Monte Carlo analysis (labs/lab6/analysis.tcl)
# on fabricated numbers, the lab.tcl keys it needs (parts, inputs), and the
# fixed seed: the same seed gives the same numbers twice (a 2-run deck).
# The graded cases are in tests/cases/lab6 (tests/labs.test).
source [file join [file dirname [info script]] common.tcl]
source [file join $::silt_root labs lab6 analysis.tcl]
testConstraint sim [expr {[testConstraint ngspice] && [testConstraint xschem] && [testConstraint pdk]}]

# fake: a section's data as the grader hands it to fit.tcl, from fixed
# formulas: gm_d = 0.36 gm_m + 27.6 plus a part the monitor does not see
proc fake {} {
    set runs {}
    for {set k 1} {$k <= 30} {incr k} {
        set gm_m [expr {49.9 + 0.17*sin(1.7*$k)}]
        set cgs_m [expr {362.0 + 3.0*cos(2.3*$k)}]
        set id [expr {2.27 + 0.26*sin(0.9*$k + 1)}]
        lappend runs [dict create gm_d_ms [expr {0.36*$gm_m + 27.6 + 0.02*cos(5.1*$k)}] cgs_d_ff [expr {0.93*$cgs_m + 24.5 + 0.01*sin(4.0*$k)}] \
            gm_m_ms $gm_m cgs_m_ff $cgs_m gm_sep_ms [expr {49.9 + 0.14*cos(7.7*$k)}] cgs_sep_ff [expr {361.0 + 2.0*sin(6.1*$k)}] \
            id1_ma $id gm1_ms [expr {45.8 + 18.0*($id - 2.27)}] idd_ma [expr {$id + 0.04}] \
            s21_db [expr {11.7 + 2.4*($id - 2.27)}] nf_db 3.8]
    }
    set trend {}
    for {set k 1} {$k <= 60} {incr k} { lappend trend [dict create gm_m_ms [expr {49.9 + 0.17*sin(2.9*$k)}] cgs_m_ff [expr {362.0 + 3.1*cos(1.3*$k)}]] }
    dict create section mc runs $runs trend $trend s21_min_db 12.0 \
        nominal {id_ma 2.27 vds_v 0.535 vgs_v 0.608 gm_ms 45.83 cgs_ff 362.2 idd_ma 2.31 s21_db 11.76 nf_db 3.80} \
        sens {lo {id_ma 2.079 gm_ms 42.33 cgs_ff 359.9 s21_db 11.24} hi {id_ma 2.478 gm_ms 49.51 cgs_ff 364.4 s21_db 12.25}}
}
# graded: the measures of fit.tcl in case folder NAME (ref: the reference) on the fake data
proc graded {name} {
    set dir [expr {$name eq "ref" ? [file join $::silt_root labs lab6 ref] : [::silt::lab::case 6 [file join $::silt_root tests cases lab6 $name]]}]
    set d [fake]
    lassign [::lab6::student $dir $d] ok got
    if {$ok ne "ok"} { return $got }
    lindex [::lab6::compare [::lab6::reference $d] $got $d] 0
}
proc within {m key lo hi} {
    set v [dict get $m $key]
    expr {$v >= $lo && $v <= $hi ? "ok" : "$key = $v, not in $lo..$hi"}
}

test lab6-1.1 {the grader's fit: an exact line gives a, b, r = 1 and no residual} -body {
    lmap v [::lab6::fit {1 2 3 4} {3 5 7 9}] { format %.6g $v }
} -result {2 1 1 0}
test lab6-1.2 {the reference fit.tcl agrees with the grader on fabricated runs} -body {
    set m [graded ref]
    list [within $m fit_gm_err_pct 0 1e-6] [within $m fit_cgs_err_pct 0 1e-6] [within $m sigma_gm_err_pct 0 1e-6] [within $m stats_err_pct 0 1e-6]
} -result {ok ok ok ok}
test lab6-1.3 {the residual left out shows in sigma_gm_err_pct beyond the 1 % row (fabricated runs)} -body {
    within [graded residual] sigma_gm_err_pct 1 100
} -result ok
test lab6-1.4 {the fit on the separate device: r near 0, flagged in the note} -body {
    set d [fake]
    lassign [::lab6::student [::silt::lab::case 6 [file join $::silt_root tests cases lab6 separate]] $d] ok got
    lassign [::lab6::compare [::lab6::reference $d] $got $d] m n
    list [within $m fit_r -0.5 0.5] [string match "*separate device*" [dict get $n fit_gm_err_pct]]
} -result {ok 1}
test lab6-1.7 {the starter's fit.tcl stops at its first TODO} -body {
    ::lab6::student [file join $::silt_root labs lab6 starter] [fake]
} -result {error {fit.tcl: TODO: analyse}}
test lab6-1.8 {a design whose M1 the probe cannot reach (no net d1): the analysis says so} -body {
    set m {mc_runs 1 trend_runs 0 mon_id_ma 2.5 id_nom_ma 2.27 id_d_ma_1 1e-9 id_m_ma_1 1e-9}
    catch {::lab6::data $m mc 12} err
    set err
} -result {the probe did not hold M1 at its bias in run 1 (design: Id 1e-9 mA, wanted 2.27 mA): name M1's gate, drain and source nets g, d1 and s in lna.sch}
test lab6-1.5 {fit.tcl runs in a safe interpreter: no files} -setup {
    set dir [tmpdir lab6-15]
    ::silt::util::writefile [file join $dir fit.tcl] "proc analyse {d} { open /etc/passwd }\n"
} -body {
    ::lab6::student $dir [fake]
} -result {error {fit.tcl: invalid command name "open"}}
test lab6-1.6 {fit.tcl must return numbers for every key} -setup {
    set dir [tmpdir lab6-16]
    ::silt::util::writefile [file join $dir fit.tcl] "proc analyse {d} { dict create gm {1 2 3} cgs {1 2} }\n"
} -body {
    ::lab6::student $dir [fake]
} -result {error {fit.tcl: analyse returned no cgs (3 numbers)}}

test lab6-2.1 {inputs: the monitor bias is checked against its range} -setup {
    set dir [tmpdir lab6-21]
    ::silt::util::writefile [file join $dir monitor.tcl] "# a comment\nMON_VDS_V 3.3\nMON_ID_MA 2.5\n"
} -body {
    ::silt::lab::inputs [::silt::lab::load 6] $dir
} -returnCodes error -result {monitor.tcl: MON_VDS_V = '3.3' is not a number from 0.05 to 1.8}
test lab6-2.2 {inputs: the reference's monitor bias} -body {
    ::silt::lab::inputs [::silt::lab::load 6] [file join $::silt_root labs lab6 ref]
} -result {MON_VDS_V 0.9 MON_ID_MA 2.5}
test lab6-2.3 {parts: a subcircuit two parts share is kept once; a different one under the same name stops} -body {
    set once [::silt::lab::dedup_subckts ".subckt a p\nR1 p 0 1\n.ends\n.subckt b q\n.ends\n.subckt a p\nR1 p 0 1\n.ends"]
    set twice [catch {::silt::lab::dedup_subckts ".subckt a p\nR1 p 0 1\n.ends\n.subckt a p\nR1 p 0 2\n.ends"} err]
    list [regexp -all {\.subckt a} $once] $twice $err
} -result {1 1 {two parts define subcircuit a differently}}

# the fixed seed: one deck (2 runs, 1 trend draw) run twice in parallel
test lab6-3.1 {the same seed gives the same numbers twice; the runs of one deck differ} -constraints sim -body {
    set base [tmpdir lab6-31]
    set desc [::silt::lab::load 6]
    set net [::silt::lab::parts_netlist $desc [file join $base empty] $base ""]
    ::silt::kit::fix_file $net
    set tpl [::silt::util::readfile [file join $::silt_root labs lab6 bench sys_mc.spice]]
    set jobs {}
    foreach t {a b} {
        set rundir [file join $base run-$t]
        set vals [dict create LIB [::silt::util::kitfile libs.tech/combined/sky130.lib.spice] CORNER mc DUT $net RUNDIR $rundir \
            MC_RUNS 2 TREND_RUNS 1 MC_SEED 1 MON_VDS_V 0.9 MON_ID_MA 2.5]
        ::silt::bench::prepare $rundir [::silt::bench::fill $tpl $vals]
        lappend jobs [dict create id $t rundir $rundir]
    }
    set r [::silt::bench::run $jobs]
    set ma [dict get $r a measures]; set mb [dict get $r b measures]
    list [dict get $r a complete] [expr {[dict size $ma] > 40}] [expr {$ma eq $mb}] \
        [expr {[dict get $ma gm_d_ms_1] != [dict get $ma gm_d_ms_2]}] [expr {[dict get $ma s21_db_1] != [dict get $ma s21_db_2]}]
} -result {1 1 1 1 1}

cleanupTests

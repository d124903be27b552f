# Lab 3: the cost of Z_ESD, simulation compared with the student's eqs. (3)-(5).
# The compare (lib/silt/compare.tcl) is exercised directly after the lab's
# benches ran through ::silt::lab::grade (lab 3 has no spec rows); the CLI
# tests (`silt grade 3 DIR`) run once the lead has wired compare into cli.tcl.
source [file join [file dirname [info script]] common.tcl]
if {[info commands ::silt::compare::run] eq ""} { source [file join $::silt_root lib silt compare.tcl] }

set ::cases [file join $::silt_root tests cases lab3]
# a case name -> its folder: `ref` is the lab's reference, the others case.tcl folders
proc casedir {name} {
    if {$name eq "ref"} { return [file join $::silt_root labs lab3 ref] }
    return [::silt::lab::case 3 [file join $::cases $name]]
}
testConstraint sim [expr {[testConstraint ngspice] && [testConstraint xschem] && [testConstraint pdk]}]
testConstraint wired [string match *compare::run* [::silt::util::readfile [file join $::silt_root lib silt cli.tcl]]]

# cmp: run the benches on a case (once) and the compare. Results: {code table-or-error}
# A case whose circuit (lna.sch) is the reference's, byte for byte, differs
# only in the student's zesd.tcl: it is compared against the reference's runs
# (the benches would give the same numbers; CI time)
proc cmp {name} {
    if {![info exists ::cmp($name)]} {
        set desc [::silt::lab::load 3]
        set dir [casedir $name]
        set same [expr {$name ne "ref" && [::silt::util::readfile [file join $dir lna.sch]] eq [::silt::util::readfile [file join [casedir ref] lna.sch]]}]
        if {$same} {
            cmp ref
            set g [dict create base [file join $::env(SILT_BUILD) tmp lab3-$name] runs $::cmp_runs(ref)]
            file delete -force [dict get $g base]
            file mkdir [dict get $g base]
            file copy $dir [file join [dict get $g base] src]
        } else {
            set g [::silt::lab::grade 3 $dir lab3-$name]
            set ::cmp_runs($name) [dict get $g runs]
        }
        set rc [catch {::silt::compare::table $desc [file join [dict get $g base] src] [dict get $g runs]} t opt]
        set ::cmp($name) [list [expr {$rc ? [lindex [dict get $opt -errorcode] 1] : 0}] $t]
    }
    return $::cmp($name)
}
# flags: {C_fF flag} of one corner's rows
proc flags {t corner} {
    lmap r [dict get $t $corner rows] { list [dict get $r point] [dict get $r flag] }
}
proc row {t corner pt} {
    foreach r [dict get $t $corner rows] { if {[dict get $r point] == $pt} { return $r } }
}

# --- without a simulator: the sandbox ----------------------------------------------
proc fake_runs {} {
    set m {f0_hz 2.7e9 rs_ohm 50 rl_ohm 50 gm_s 0.0458 cgs_f 3.62e-13 cgd_f 1.9e-14 gd0_s 0.0228
           ro_ohm 32.4 zin_lna_re_ohm 50 zin_lna_im_ohm 0 s21_nodiode_db 12 nf_nodiode_db 3}
    dict set m c_total_ff_600 600; dict set m r_esd_ohm_600 0; dict set m x_esd_ohm_600 -98.2
    dict set m s21_db_600 11.73; dict set m nf_db_600 3.2; dict set m nf_noise_db_600 3.2
    dict create zesd_sweep/tt [dict create measures $m complete 1 timeout 0 log x errors {}]
}
proc fake_desc {} {
    dict create n 3 title t params {CNOM 600} benches {zesd_sweep {corners tt}} \
        compare {script zesd.tcl bench zesd_sweep procs {gm_eq3 gt_eq4 nf_eq5 predict} time_s 1}
}
test lab3-1.1 {the reference derivation on fabricated numbers: matched LNA, eq. (3) loss 20 log10|1 + 50/(2 * -98.2j)| = 0.273 dB} -body {
    set r [row [::silt::compare::table [fake_desc] [casedir ref] [fake_runs]] tt 600]
    format %.3f [dict get $r pred_loss]
} -result 0.273
test lab3-1.2 {the student's script cannot reach files (safe interpreter)} -setup {
    set d [tmpdir lab3-12]
    ::silt::util::writefile [file join $d zesd.tcl] "set f \[open /etc/passwd\]\n"
} -body {
    ::silt::compare::table [fake_desc] $d [fake_runs]
} -returnCodes error -result {zesd.tcl does not load: invalid command name "open"}
test lab3-1.3 {an endless loop is stopped by the time limit} -setup {
    set d [tmpdir lab3-13]
    ::silt::util::writefile [file join $d zesd.tcl] [string map {@ \n} {proc gm_eq3 {} {}@proc gt_eq4 {} {}@proc nf_eq5 {} {}@proc predict {p} { while 1 {} }}]
} -body {
    ::silt::compare::table [fake_desc] $d [fake_runs]
} -returnCodes error -result {zesd.tcl: predict failed at C_total 600 fF (tt): time limit exceeded}
test lab3-1.4 {a TODO left in the starter names itself} -body {
    ::silt::compare::table [fake_desc] [file join $::silt_root labs lab3 starter] [fake_runs]
} -returnCodes error -result {zesd.tcl: predict failed at C_total 600 fF (tt): TODO: predict}

test lab3-1.5 {one long command (a huge power) in predict stops at the limit in one line, on time} -setup {
    set d [tmpdir lab3-15]
    ::silt::util::writefile [file join $d zesd.tcl] [string map {@ \n} {proc gm_eq3 {} {}@proc gt_eq4 {} {}@proc nf_eq5 {} {}@proc predict {p} { expr {7**30000000} }}]
} -body {
    set t0 [clock seconds]
    list [catch {::silt::compare::table [fake_desc] $d [fake_runs]} e] $e [expr {[clock seconds] - $t0 < 10}]
} -result {1 {zesd.tcl: stopped: time limit exceeded (1 s)} 1}
test lab3-1.6 {a huge number returned is refused by size, in one line} -setup {
    set d [tmpdir lab3-16]
    ::silt::util::writefile [file join $d zesd.tcl] [string map {@ \n} {proc gm_eq3 {} {}@proc gt_eq4 {} {}@proc nf_eq5 {} {}@proc predict {p} { list s21_loss_db 1[string repeat 0 100000] nf_added_db 1 }}]
} -body {
    ::silt::compare::table [fake_desc] $d [fake_runs]
} -returnCodes error -result {zesd.tcl: predict failed at C_total 600 fF (tt): result too large (100027 characters, limit 4096)}
test lab3-1.7 {a huge allocation stops the student's tclsh, not the grader} -setup {
    set d [tmpdir lab3-17]
    ::silt::util::writefile [file join $d zesd.tcl] [string map {@ \n} {proc gm_eq3 {} {}@proc gt_eq4 {} {}@proc nf_eq5 {} {}@proc predict {p} { set s [string repeat x 100000000]; append s $s $s }}]
} -body {
    ::silt::compare::table [fake_desc] $d [fake_runs]
} -returnCodes error -result {zesd.tcl: stopped: memory limit exceeded (256 MB)}

# --- with the simulator: the three cases --------------------------------------------
test lab3-2.1 {ref: the comparison runs} -constraints sim -body {
    lindex [cmp ref] 0
} -result 0
test lab3-2.2 {ref: the 600 fF row is unflagged at tt, ss and ff} -constraints sim -body {
    set t [lindex [cmp ref] 1]
    lmap c {tt ss ff} { dict get [row $t $c 600] flag }
} -result {0 0 0}
test lab3-2.3 {ref: the sweep holds 200, 600 and 1200 fF (tt, measured C within 1 %)} -constraints sim -body {
    set t [lindex [cmp ref] 1]
    lmap pt {200 600 1200} { expr {abs([dict get [row $t tt $pt] c_ff] - $pt) < 0.01 * $pt} }
} -result {1 1 1}
test lab3-2.4 {sign_error: every tt row is flagged, cause names the derivation} -constraints sim -body {
    lassign [cmp sign_error] rc t
    list $rc [flags $t tt] [string match "derivation:*sign error?*" [lindex [dict get [row $t tt 600] causes] 0]]
} -result {0 {{100 1} {200 1} {300 1} {450 1} {600 1} {900 1} {1200 1}} 1}
test lab3-2.5 {missing_fn: a clear one-line error naming the function} -constraints sim -body {
    cmp missing_fn
} -result {1 {zesd.tcl has no proc 'nf_eq5' (lab needs: gm_eq3, gt_eq4, nf_eq5, predict)}}
test lab3-2.6 {paper_form (Zin,LNA = Rs): 600 fF flagged for the conjugate-match assumption} -constraints sim -body {
    set t [lindex [cmp paper_form] 1]
    set r [row $t tt 600]
    list [dict get [row $t tt 100] flag] [dict get $r flag] [string match "conjugate-match assumption*" [lindex [dict get $r causes] 0]]
} -result {0 1 1}

# eq4_printed at tt: the halved loss differs from the simulation by 0.05 dB at
# 100 fF, 0.18 at 450 fF, 0.21 at 600 fF and 0.23 at 900 fF (tolerance 0.2 dB;
# lab-3 reference LNA Lg d430 / Ld d420, lossy spiral model). 1200 fF is not
# named: there the reference itself is flagged (NF added, -0.32 dB), so the
# point does not tell the printed form from the derived one.
test lab3-2.7 {eq4_printed (eq. (4) as printed, square dropped): S21 loss predicted at half the reference's in dB, flagged at 600 and 900 fF, not at 100 and 450 fF (tt)} -constraints sim -body {
    set t [lindex [cmp eq4_printed] 1]
    set r [lindex [cmp ref] 1]
    set half [expr {abs([dict get [row $t tt 600] pred_loss] - [dict get [row $r tt 600] pred_loss] / 2.0) < 1e-6}]
    list $half [lmap pt {100 450 600 900} { dict get [row $t tt $pt] flag }] \
        [lmap pt {600 900} { dict get [row $r tt $pt] flag }] \
        [string match "derivation:*" [lindex [dict get [row $t tt 600] causes] 0]]
} -result {1 {0 0 1 1} {0 0} 1}

# --- the CLI, once wired ---------------------------------------------------------
test lab3-3.1 {silt grade 3 ref: exit 0, the 600 fF tt row without a flag} -constraints {sim wired} -body {
    lassign [silt grade 3 [casedir ref]] rc out err
    list $rc [regexp -line {^tt +599 \|[^|]*\|[^|]*\| *$} $out]
} -result {0 1}
test lab3-3.2 {silt grade 3 sign_error: exit 0, flagged} -constraints {sim wired} -body {
    lassign [silt grade 3 [casedir sign_error]] rc out err
    list $rc [regexp -line {^tt +599 \|.*\| \*$} $out]
} -result {0 1}
test lab3-3.3 {silt grade 3 missing_fn: exit 1 with the one-line error} -constraints {sim wired} -body {
    silt grade 3 [casedir missing_fn]
} -result {1 {} {silt grade: zesd.tcl has no proc 'nf_eq5' (lab needs: gm_eq3, gt_eq4, nf_eq5, predict)}}

cleanupTests

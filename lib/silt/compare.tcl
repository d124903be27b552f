# compare: a lab's simulation set against the student's own prediction (lab 3:
# Ker eqs. (3)-(5) for the cost of Z_ESD). Not a grade: every row is printed
# with its difference, and rows that disagree by more than the lab's tolerance
# carry a flag naming the likely cause. The student's script runs in a Tcl safe
# interpreter inside its own sandboxed tclsh with time, memory and result-size
# limits (::silt::util::tcl_calls, as ::silt::lab::run_checks does).
#
# lab.tcl key (labs/lab3/lab.tcl):
#   compare {
#     script zesd.tcl  bench zesd_sweep  ?points {100 200 ...}? ;# default: params CNOM (fF)
#     procs {gm_eq3 gt_eq4 nf_eq5 predict}  call predict
#     tol_s21_db 0.2  tol_nf_db 0.2  time_s 10
#   }
# Bench contract (one run per corner): global measures (f0_hz rs_ohm gm_s ...
# s21_nodiode_db nf_nodiode_db) and per point <name>_<point> (c_total_ff_600,
# s21_db_600, nf_db_600, nf_noise_db_600, r_esd_ohm_600, x_esd_ohm_600, ...).
namespace eval ::silt::compare {}

# run: Arguments: desc (lab dict), sub (the submission folder, or the grader's
# copy of it), base (build folder of this grade: compare.txt is written there;
# "" = do not write), runs (the dict ::silt::bench::run returned).
# Results: the printable table (text). Errors (SILT code 1, one line): the
# script is missing, does not load, lacks a proc, errors or returns no numbers;
# a bench did not finish.
proc ::silt::compare::run {desc sub base runs} {
    set t [table $desc $sub $runs]
    set text [format_table $desc $t]
    if {$base ne ""} { ::silt::util::writefile [file join $base compare.txt] $text\n }
    return $text
}

# cfg: the compare dict with defaults.
proc ::silt::compare::cfg {desc} {
    if {![dict exists $desc compare]} { ::silt::util::fail "lab [dict get $desc n] has no 'compare' in lab.tcl" 1 }
    dict merge {call predict procs {predict} tol_s21_db 0.2 tol_nf_db 0.2 time_s 10} [dict get $desc compare]
}

# student: run the student's script on CALLS in its own sandboxed tclsh
# (::silt::util::tcl_calls: a safe interpreter in a process with CPU, memory
# and result-size limits). Results: the list of {code value}, one per call;
# a script that does not load, lacks a proc or is stopped is an error (one line).
proc ::silt::compare::student {c sub calls} {
    set script [dict get $c script]
    set f [file join $sub $script]
    if {![file readable $f]} { ::silt::util::fail "missing $script in [file normalize $sub]" 1 }
    set r [::silt::util::tcl_calls $f $calls -procs [dict get $c procs] -time [dict get $c time_s]]
    lassign [dict get $r load] code msg
    if {[dict exists $r stopped]} { ::silt::util::fail "$script: stopped: $msg" 1 }
    if {$code} { ::silt::util::fail "$script does not load: $msg" 1 }
    if {[dict get $r missing] ne ""} {
        ::silt::util::fail "$script has no proc '[dict get $r missing]' (lab needs: [join [dict get $c procs] {, }])" 1
    }
    return [dict get $r results]
}

# points_of: the bench's numbers of one sweep point (globals + stripped suffix).
proc ::silt::compare::point_params {m points pt} {
    set p {}
    dict for {k v} $m {
        set suffixed 0
        foreach q $points { if {[string match *_$q $k]} { set suffixed 1; break } }
        if {!$suffixed} { dict set p $k $v }
    }
    dict for {k v} $m {
        if {[string match *_$pt $k]} { dict set p [string range $k 0 end-[expr {[string length $pt] + 1}]] $v }
    }
    return $p
}

# table: Results: dict corner -> {lna {...} rows {row dicts}}. Row dict:
# point c_ff sim_loss pred_loss d_loss sim_nf pred_nf d_nf flag causes noise_check
proc ::silt::compare::table {desc sub runs} {
    set c [cfg $desc]
    set bench [dict get $c bench]
    set corners [dict get $desc benches $bench corners]
    # sweep points: compare's own list, else the bench's CNOM parameter
    if {[dict exists $c points]} { set points [dict get $c points] } else { set points [dict get $desc params CNOM] }
    set script [dict get $c script]
    set out {}
    foreach corner $corners {
        set id $bench/$corner
        if {![dict exists $runs $id]} { ::silt::util::fail "bench $id was not run" 1 }
        set res [dict get $runs $id]
        if {[dict get $res timeout] || ![dict get $res complete]} {
            ::silt::util::fail "bench $id did not finish (see [dict get $res log])" 1
        }
        set m [dict get $res measures]
        foreach k {s21_nodiode_db nf_nodiode_db rs_ohm zin_lna_re_ohm zin_lna_im_ohm} {
            if {![dict exists $m $k] || [dict get $m $k] eq "nan"} { ::silt::util::fail "bench $id gave no $k (see [dict get $res log])" 1 }
        }
        # one process per corner: the time limit is per corner
        set pts {}
        foreach pt $points {
            set p [point_params $m $points $pt]
            foreach k {s21_db nf_db c_total_ff r_esd_ohm x_esd_ohm} {
                if {![dict exists $p $k] || [dict get $p $k] eq "nan"} {
                    ::silt::util::fail "bench $id gave no ${k}_$pt (see [dict get $res log])" 1
                }
            }
            lappend pts $pt $p
        }
        set got_all [student $c $sub [lmap {pt p} $pts {list [dict get $c call] $p}]]
        set rows {}
        foreach {pt p} $pts {code got} [concat {*}$got_all] {
            if {$code} {
                ::silt::util::fail "$script: [dict get $c call] failed at C_total [format %.0f [dict get $p c_total_ff]] fF ($corner): $got" 1
            }
            foreach k {s21_loss_db nf_added_db} {
                if {[catch {dict get $got $k} v] || ![string is double -strict $v] || [string match -nocase *nan* $v]} {
                    ::silt::util::fail "$script: [dict get $c call] returned no number for $k at C_total [format %.0f [dict get $p c_total_ff]] fF ($corner)" 1
                }
            }
            set row [dict create point $pt c_ff [dict get $p c_total_ff] \
                sim_loss [expr {[dict get $m s21_nodiode_db] - [dict get $p s21_db]}] \
                pred_loss [dict get $got s21_loss_db] \
                sim_nf [expr {[dict get $p nf_db] - [dict get $m nf_nodiode_db]}] \
                pred_nf [dict get $got nf_added_db]]
            dict set row d_loss [expr {[dict get $row pred_loss] - [dict get $row sim_loss]}]
            dict set row d_nf [expr {[dict get $row pred_nf] - [dict get $row sim_nf]}]
            dict set row noise_check [expr {[dict exists $p nf_noise_db] ? abs([dict get $p nf_noise_db] - [dict get $p nf_db]) : "nan"}]
            lassign [causes $c $p $row] flag why
            dict set row flag $flag
            dict set row causes $why
            lappend rows $row
        }
        dict set out $corner [dict create lna $m rows $rows]
    }
    return $out
}

# causes: the flag of one row and its likely causes. The compare computes two
# yardsticks from the bench's Z_ESD (both unilateral, lossless-LNA algebra):
#   paper   eq. (3)/(4) with Zin,LNA = Rs: loss = 20 log10 |1 + Rs/(2 Z_ESD)|
#   general the same with the LNA's simulated Zin,LNA (no diodes):
#           loss = 20 log10 |(Zl/(Rs+Zl)) / (Zp/(Rs+Zp))|, Zp = Z_ESD || Zl
# and names a cause from where the student's prediction sits:
#   near paper, far from simulation, LNA alone not matched -> conjugate match
#   near general, still off                                 -> Cgd neglected
#   near neither                                            -> derivation (sign?)
#   S21 agrees, NF does not                                 -> noise model of eq. (5)-(6)
#   R_ESD with Q = |X/R| < 20                               -> diode series R
proc ::silt::compare::causes {c p row} {
    set ts [dict get $c tol_s21_db]; set tn [dict get $c tol_nf_db]
    set bad_s [expr {abs([dict get $row d_loss]) > $ts}]
    set bad_n [expr {abs([dict get $row d_nf]) > $tn}]
    if {!$bad_s && !$bad_n} { return [list 0 {}] }
    set rs [dict get $p rs_ohm]
    set zr [dict get $p r_esd_ohm]; set zx [dict get $p x_esd_ohm]
    set lr [dict get $p zin_lna_re_ohm]; set lx [dict get $p zin_lna_im_ohm]
    set paper [loss_paper $rs $zr $zx]
    set general [loss_general $rs $zr $zx $lr $lx]
    set pred [dict get $row pred_loss]
    set mism [expr {hypot($lr - $rs, $lx) / $rs}]
    set why {}
    if {$bad_s} {
        if {abs($pred - $general) <= $ts / 2.0} {
            lappend why "Cgd neglected (unilateral eq. (3); prediction within [format %.2f [expr {abs($pred - $general)}]] dB of the unilateral algebra with the LNA's own Zin)"
        } elseif {abs($pred - $paper) <= $ts / 2.0 && $mism > 0.2} {
            lappend why [format "conjugate-match assumption (eq. (1)/(2): the LNA alone has Zin = %.1f%+.1fj ohm, not Rs = %g)" $lr $lx $rs]
        } else {
            set s [expr {[dict get $row sim_loss] * $pred < 0 ? " with the opposite sign" : ""}]
            lappend why [format "derivation: S21 loss %.2f dB%s, unlike eq. (3)/(4) (%.2f dB with Zin,LNA = Rs, %.2f dB with the LNA's own Zin): sign error?" $pred $s $paper $general]
        }
    }
    if {$bad_n} {
        if {!$bad_s} {
            lappend why "noise model of eq. (5)-(6) (gamma, delta, c, alpha = gm/gd0 = [format %.2f [expr {[dict get $p gm_s] / [dict get $p gd0_s]}]]; noise of M2 and Lg not in eq. (5))"
        } elseif {[dict get $row sim_nf] * [dict get $row pred_nf] < 0} {
            lappend why "NF added with the opposite sign"
        } else {
            lappend why "NF follows the S21 cause"
        }
    }
    if {$zr > 0 && abs($zx) / $zr < 20} { lappend why [format "diode series R (R_ESD = %.2f ohm, Q = %.1f)" $zr [expr {abs($zx) / $zr}]] }
    return [list 1 $why]
}

# complex helpers for the yardsticks ({re im} lists)
proc ::silt::compare::cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}] }
proc ::silt::compare::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc ::silt::compare::cadd {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar+$br}] [expr {$ai+$bi}] }
proc ::silt::compare::cabs {a} { lassign $a ar ai; expr {hypot($ar, $ai)} }

proc ::silt::compare::loss_paper {rs zr zx} {
    set q [cdiv [list $rs 0.0] [cmul {2.0 0.0} [list $zr $zx]]]
    expr {20.0 * log10([cabs [cadd {1.0 0.0} $q]])}
}
proc ::silt::compare::loss_general {rs zr zx lr lx} {
    set z [list $zr $zx]; set l [list $lr $lx]; set r [list $rs 0.0]
    set zp [cdiv [cmul $z $l] [cadd $z $l]]
    set h0 [cdiv $l [cadd $r $l]]
    set h [cdiv $zp [cadd $r $zp]]
    expr {20.0 * log10([cabs $h0] / [cabs $h])}
}

# format_table: the printable comparison.
proc ::silt::compare::format_table {desc t} {
    set c [cfg $desc]
    set ts [dict get $c tol_s21_db]; set tn [dict get $c tol_nf_db]
    set L {}
    lappend L "[dict get $desc title]"
    lappend L "comparison (not graded): simulation vs [dict get $c script] [dict get $c call], at [format %.2f [expr {[dict get [lindex [dict values $t] 0] lna f0_hz] / 1e9}]] GHz"
    lappend L "S21 loss = S21(LNA, no diodes) - S21(LNA with diodes); NF added = NF(with) - NF(no diodes); dB, sp analysis"
    lappend L "diff = predicted - simulated; flag '*' where |diff| > $ts dB (S21) or > $tn dB (NF): a note, not a failure"
    set notes {}
    dict for {corner d} $t {
        set m [dict get $d lna]
        lappend L ""
        set fT [expr {[dict get $m gm_s] / [dict get $m cgs_f] / (2 * acos(-1)) / 1e9}]
        lappend L [format "%s: gm %.1f mS, Cgs %.0f fF, Cgd %.0f fF, fT %.1f GHz, gd0 %.1f mS, Ro %.1f ohm, Zin(LNA alone) %.1f%+.1fj ohm; no diodes: S21 %.2f dB, NF %.2f dB" \
            $corner [expr {[dict get $m gm_s]*1e3}] [expr {[dict get $m cgs_f]*1e15}] [expr {[dict get $m cgd_f]*1e15}] $fT \
            [expr {[dict get $m gd0_s]*1e3}] [dict get $m ro_ohm] [dict get $m zin_lna_re_ohm] [dict get $m zin_lna_im_ohm] \
            [dict get $m s21_nodiode_db] [dict get $m nf_nodiode_db]]
        lappend L [format "%-6s %8s | %8s %8s %7s | %8s %8s %7s | %s" corner C_fF loss_sim loss_pre diff nfadd_sim nfadd_pre diff flag]
        set nc 0.0
        foreach r [dict get $d rows] {
            lappend L [format "%-6s %8.0f | %8.3f %8.3f %+7.3f | %8.3f %8.3f %+7.3f | %s" $corner [dict get $r c_ff] \
                [dict get $r sim_loss] [dict get $r pred_loss] [dict get $r d_loss] \
                [dict get $r sim_nf] [dict get $r pred_nf] [dict get $r d_nf] [expr {[dict get $r flag] ? "*" : ""}]]
            if {[dict get $r flag]} {
                lappend notes [format "* %s %.0f fF: %s" $corner [dict get $r c_ff] [join [dict get $r causes] {; }]]
            }
            if {[dict get $r noise_check] ne "nan" && [dict get $r noise_check] > $nc} { set nc [dict get $r noise_check] }
        }
        lappend L [format "       (.noise NF agrees with sp NF within %.4f dB at every point of %s)" $nc $corner]
    }
    set nflag [llength $notes]
    lappend L ""
    if {$nflag} {
        lappend L "flags ($nflag):"
        lappend L {*}$notes
    } else {
        lappend L "flags: none"
    }
    return [join $L \n]
}

# Lab 3, test case sign_error (the reference with one sign error: a || b = ab/(a-b)): the cost of Z_ESD, predicted with Ker, Chou, Lee
# (refs/000), eqs. (1)-(7), for comparison with the zesd_sweep bench.
# Runs in a Tcl safe interpreter: arithmetic only (no files, no exec).
#
# Contract with the grader (lib/silt/compare.tcl): procs gm_eq3, gt_eq4,
# nf_eq5 and predict must exist. predict is called once per sweep point with a
# dict of the bench's numbers (SI units; names as the bench prints them, e.g.
# gm_s cgs_f gd0_s f0_hz rs_ohm rl_ohm ro_ohm zin_lna_re_ohm zin_lna_im_ohm
# r_esd_ohm x_esd_ohm c_total_ff) and returns a dict
#   s21_loss_db  S21 without diodes minus S21 with diodes (dB, > 0 = loss)
#   nf_added_db  NF with diodes minus NF without diodes   (dB, > 0 = worse)

# ---- model constants (my choice: long-channel values of ref [4] of the paper)
set gamma 0.6667   ;# channel noise factor
set delta 1.3333   ;# gate noise coefficient
set cmag  0.395    ;# |c|, gate-drain noise correlation
# eq. (1) says Zin,LNA ~ wT Ls = Rs (matched). My LNA was matched WITH the pad
# diodes in lab 2, so I use the simulated Zin,LNA of the LNA alone (bench:
# zin_lna_*): "paper" would set Zin,LNA = Rs exactly as eq. (2) assumes.
set zlna_mode measured

# ---- complex helpers: a complex number is a list {re im}
proc c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc cadd {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar+$br}] [expr {$ai+$bi}] }
proc csub {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar-$br}] [expr {$ai-$bi}] }
proc cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}] }
proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc cabs2 {a} { lassign $a ar ai; expr {$ar*$ar + $ai*$ai} }
proc cabs {a} { expr {sqrt([cabs2 $a])} }
# parallel of two impedances; "inf" stands for an open (no Z_ESD)
proc cpar {a b} {
    if {$a eq "inf"} { return $b }
    if {$b eq "inf"} { return $a }
    cdiv [cmul $a $b] [csub $a $b]
}

# eq. (3): overall transconductance Gm = i_out / v_s (complex).
# Written for a general LNA input impedance zlna: the gate current is
# v_node/zlna and gm*v_gs = wT*i_gate/s; with zlna = Rs this is eq. (3)'s
# last form, (wT/(s Rs)) / (2 + Rs/Z_ESD).
proc gm_eq3 {w0 wT rs zesd zlna} {
    set zp [cpar $zesd $zlna]
    set vnode [cdiv $zp [cadd [c $rs] $zp]]            ;# v_node / v_s
    set ig [cdiv $vnode $zlna]                          ;# i_gate / v_s
    cmul [c 0.0 [expr {-$wT/$w0}]] $ig                  ;# wT/s = -j wT/w0
}

# eq. (4): transducer gain G_T = |Gm|^2 Rs (Ro || RL) (middle form).
proc gt_eq4 {gm rs ro rl} {
    expr {[cabs2 $gm] * $rs * ($ro*$rl/($ro+$rl))}
}

# eq. (5) with (6), (7): noise factor F (not dB) of the LNA with Z_ESD.
# p: the bench dict; zesd: {re im} or inf.
# M1 term: eq. (5)'s gamma chi' gd0 Rs (w0/wT)^2 is the matched case of
#   gamma chi' gd0 |(Zg + Zlna - wT Ls)/(Zg + Zlna)|^2 / (|Gm|^2 Rs)
#   (drain noise, halved by the Ls feedback when matched, over the source's
#   noise through Gm of eq. (3)); Zg = Rs || Z_ESD, wT Ls = Re(Zlna).
# Q_s' of eq. (7) = 1/|w0 Cgs (Z_ESD || Rs)|; chi' of eq. (6).
# ESD term of eq. (5): the thermal noise of R_ESD over the source's, which my
#   derivation gives as Rs R_ESD / |Z_ESD|^2 (independent of Zlna).
proc nf_eq5 {p zesd} {
    global gamma delta cmag
    set rs [dict get $p rs_ohm]
    set w0 [expr {2*acos(-1)*[dict get $p f0_hz]}]
    set gm [dict get $p gm_s]
    set cgs [dict get $p cgs_f]
    set gd0 [dict get $p gd0_s]
    set wT [expr {$gm/$cgs}]
    set zlna [zlna $p]
    set wtls [lindex $zlna 0]
    set zg [cpar [c $rs] $zesd]
    set qs [expr {1.0/($w0*$cgs*[cabs $zg])}]
    set alpha [expr {$gm/$gd0}]
    set k [expr {$delta*$alpha*$alpha/(5.0*$gamma)}]
    set chi [expr {1.0 + 2.0*$cmag*$qs*sqrt($k) + $k*(1.0 + $qs*$qs)}]
    set Gm [gm_eq3 $w0 $wT $rs $zesd $zlna]
    set fb [cdiv [csub [cadd $zg $zlna] [c $wtls]] [cadd $zg $zlna]]
    set m1 [expr {$gamma*$chi*$gd0*[cabs2 $fb]/([cabs2 $Gm]*$rs)}]
    set esd 0.0
    if {$zesd ne "inf"} { set esd [expr {$rs*[lindex $zesd 0]/[cabs2 $zesd]}] }
    expr {1.0 + $m1 + $esd}
}

proc zlna {p} {
    global zlna_mode
    if {$zlna_mode eq "paper"} { return [c [dict get $p rs_ohm]] }
    c [dict get $p zin_lna_re_ohm] [dict get $p zin_lna_im_ohm]
}

# predict: one sweep point. Figures are with vs without Z_ESD (same LNA).
proc predict {p} {
    set rs [dict get $p rs_ohm]
    set w0 [expr {2*acos(-1)*[dict get $p f0_hz]}]
    set wT [expr {[dict get $p gm_s]/[dict get $p cgs_f]}]
    set ro [dict get $p ro_ohm]
    set rl [dict get $p rl_ohm]
    set zesd [c [dict get $p r_esd_ohm] [dict get $p x_esd_ohm]]
    set zl [zlna $p]
    set gt  [gt_eq4 [gm_eq3 $w0 $wT $rs $zesd $zl] $rs $ro $rl]
    set gt0 [gt_eq4 [gm_eq3 $w0 $wT $rs inf $zl] $rs $ro $rl]
    set f  [nf_eq5 $p $zesd]
    set f0 [nf_eq5 $p inf]
    dict create s21_loss_db [expr {10*log10($gt0/$gt)}] nf_added_db [expr {10*log10($f/$f0)}] \
        nf_db [expr {10*log10($f)}] nf_nodiode_db [expr {10*log10($f0)}]
}

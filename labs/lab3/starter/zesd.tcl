# Lab 3, your derivation: the cost of Z_ESD predicted with Ker, Chou, Lee
# (refs/000), eqs. (3)-(5) (with (1), (2), (6), (7)), to be compared with the
# zesd_sweep bench by `silt grade 3 DIR` (a comparison, not a grade).
# Runs in a Tcl safe interpreter: arithmetic only (no files, no exec), 10 s.
#
# Contract with the grader (lib/silt/compare.tcl): procs gm_eq3, gt_eq4,
# nf_eq5 and predict must exist. predict is called once per sweep point with a
# dict of the bench's numbers (SI units; names as the bench prints them):
#   f0_hz rs_ohm rl_ohm gm_s cgs_f cgd_f cgg_f gds_s gd0_s vgs_v ro_ohm
#   zin_lna_re_ohm zin_lna_im_ohm (the LNA alone, no diodes)
#   s21_nodiode_db nf_nodiode_db (simulated, for your information)
#   c_total_ff r_esd_ohm x_esd_ohm (this point: Z_ESD = R_ESD + jX_ESD at 2.7 GHz)
# and must return a dict
#   s21_loss_db  S21 without diodes minus S21 with diodes (dB, > 0 = loss)
#   nf_added_db  NF with diodes minus NF without diodes   (dB, > 0 = worse)
# Write a comment citing the equation number above each proc.

# ---- model constants: your choice (say where they come from)
set gamma 0.6667
set delta 1.3333
set cmag  0.395

# ---- complex helpers (Tcl has no complex numbers): a complex is a list {re im}
proc c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc cadd {a b} { error "TODO: cadd (complex sum)" }
proc cmul {a b} { error "TODO: cmul (complex product)" }
proc cdiv {a b} { error "TODO: cdiv (complex quotient)" }
proc cabs {a}   { error "TODO: cabs (magnitude)" }

# eq. (3): Gm = i_out / v_s, complex. w0, wT in rad/s, rs in ohm, zesd {re im}
# (or "inf": no ESD device), zlna: the LNA's input impedance ({re im}).
proc gm_eq3 {w0 wT rs zesd zlna} { error "TODO: gm_eq3 (eq. (3))" }

# eq. (4): transducer gain G_T (power ratio) from Gm. Derive it from the
# middle form: the last form as printed has lost a square (handout.md).
proc gt_eq4 {gm rs ro rl} { error "TODO: gt_eq4 (eq. (4))" }

# eq. (5) with (6) and (7): noise factor F (a ratio, not dB). p: the bench dict.
proc nf_eq5 {p zesd} { error "TODO: nf_eq5 (eq. (5))" }

# one sweep point: the LNA with vs without Z_ESD.
proc predict {p} { error "TODO: predict" }

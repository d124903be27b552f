# Lab 5 cases: case -> {row verdict ...}; row = spec id (all corners) or id/corner.
# starter is labs/lab5/starter; the others are case.tcl folders (the reference
# with edits, ::silt::lab::case). Verdicts seen with `bin/silt grade` on each
# (2026-12-16). Cases are graded at the corners they name to keep CI short.
# pad_v_pd FAILs only in the starter (benches not run: PAD on no device). With
# the kit's diodes (rs ~ 0) and C-only extraction, PD is one forward drop
# (1.06 V) for any drawn Dp1; only an open Dp1 fails it, and that transient
# (pad in reverse breakdown, ~15 V) runs past the 300 s bench timeout at tt and
# ss (run by hand: ff PD 14.9 V, PS 15.8 V). See labs/lab5/handout.md.
# System rows (issue 13, sys_sp: the lab-2 reference LNA behind the extracted
# cell): the starter's empty cell runs no bench (FAIL as missing); `broken`
# adds noise (NF 3.52 dB tt, 4.39 dB ss) but keeps the match.
ref {
  tank_f0 PASS s21_loss_tank PASS nf_added_tank PASS
  pad_v_pd PASS pad_v_ps PASS pad_v_nd PASS pad_v_ns PASS
  area PASS drc_errors PASS lvs_fail PASS ring_dist PASS spiral_gap PASS
  spiral_cut PASS dnw_dn1 PASS diode_density PASS
}
starter {
  lvs_fail FAIL ring_dist FAIL dnw_dn1 FAIL diode_density FAIL
  tank_f0 FAIL pad_v_pd FAIL pad_v_ns FAIL
  drc_errors PASS area PASS spiral_gap PASS spiral_cut PASS
  s11_sys FAIL s21_tt_sys FAIL s21_ss_sys FAIL nf_esd FAIL
}
broken {
  drc_errors/tt FAIL area/tt FAIL spiral_gap/tt FAIL spiral_cut/tt FAIL
  tank_f0/tt FAIL s21_loss_tank/tt FAIL nf_added_tank/ss FAIL nf_added_tank/tt PASS
  lvs_fail/tt PASS ring_dist/tt PASS dnw_dn1/tt PASS diode_density/tt PASS
  pad_v_ps/tt PASS pad_v_nd/tt PASS
  nf_esd/tt FAIL nf_esd/ss FAIL s11_sys/tt PASS s21_tt_sys/tt PASS
}
spiral_short {
  lvs_fail/tt FAIL drc_errors/tt PASS ring_dist/tt PASS spiral_gap/tt PASS spiral_cut/tt PASS
  dnw_dn1/tt PASS tank_f0/tt PASS
}
clamp_small {
  pad_v_ps/tt FAIL pad_v_nd/tt FAIL pad_v_ns/tt PASS pad_v_pd/tt PASS
  lvs_fail/tt PASS drc_errors/tt PASS tank_f0/tt PASS
}
spiral_narrow {
  pad_v_nd/tt FAIL pad_v_ns/tt FAIL tank_f0/tt FAIL lvs_fail/tt PASS pad_v_ps/tt PASS
}

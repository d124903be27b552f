# Lab 5 cases: case -> {row verdict ...}; row = spec id (all corners) or id/corner.
# starter is labs/lab5/starter; broken and spiral_short are folders here.
# Layout rows verified by running labs/lab5/flow.tcl on each folder
# (2026-12-16); bench rows of ref verified by `bin/silt ref 5` except the
# pad_v_* rows: the pulse bench converges but times out (300 s) at every
# corner, so they are left out here until it is faster (see handout.md).
ref {
  tank_f0 PASS s21_loss_tank PASS nf_added_tank PASS
  area PASS drc_errors PASS lvs_fail PASS ring_dist PASS spiral_gap PASS
  spiral_cut PASS dnw_dn1 PASS diode_density PASS
}
starter {
  lvs_fail FAIL ring_dist FAIL dnw_dn1 FAIL diode_density FAIL
  drc_errors PASS area PASS spiral_gap PASS spiral_cut PASS
}
broken {
  drc_errors FAIL area FAIL spiral_gap FAIL spiral_cut FAIL lvs_fail FAIL
  tank_f0 FAIL s21_loss_tank FAIL nf_added_tank FAIL
  ring_dist PASS dnw_dn1 PASS diode_density PASS
}
spiral_short {
  lvs_fail FAIL drc_errors PASS ring_dist PASS spiral_gap PASS spiral_cut PASS dnw_dn1 PASS
}

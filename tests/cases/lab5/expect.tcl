# Lab 5 cases: case -> {row verdict ...}; row = spec id (all corners) or id/corner.
# starter is labs/lab5/starter; the others are case.tcl folders (the reference
# with edits, ::silt::lab::case). Verdicts seen with `bin/silt grade` on each
# (2026-12-16). Cases are graded at the corners they name to keep CI short.
# pad_v_pd FAILs only in the starter (benches not run: PAD on no device).
# The reference fails the rows listed in spec/unmet.tsv (with lab 4's Dn1,
# pw2nd_11v0 1100 um2, and the wiring R: ND at every corner, the S21 loss at
# every corner and the NF added at ff). esd_metal FAILs in the starter (no route records).
# System rows (sys_sp: the lab-2 reference LNA behind the extracted cell): the
# starter's empty cell runs no bench (FAIL as missing).
ref {
  tank_f0 PASS nf_added_tank/tt PASS nf_added_tank/ss PASS nf_added_tank/ff FAIL s21_loss_tank FAIL
  pad_v_pd PASS pad_v_ps PASS pad_v_nd FAIL pad_v_ns PASS
  area PASS drc_errors PASS lvs_fail PASS ring_dist PASS spiral_gap PASS
  spiral_cut PASS dnw_dn1 PASS diode_density PASS esd_metal PASS
}
starter {
  esd_metal FAIL lvs_fail FAIL ring_dist FAIL dnw_dn1 FAIL diode_density FAIL
  s11_sys FAIL s21_tt_sys FAIL s21_ss_sys FAIL nf_esd FAIL
  tank_f0 FAIL pad_v_pd FAIL pad_v_ns FAIL
  drc_errors PASS area PASS spiral_gap PASS spiral_cut PASS
}
broken {
  drc_errors/tt FAIL area/tt FAIL spiral_gap/tt FAIL spiral_cut/tt FAIL
  lvs_fail/tt PASS ring_dist/tt PASS dnw_dn1/tt PASS diode_density/tt PASS esd_metal/tt PASS
  tank_f0/tt PASS pad_v_ps/tt PASS
}
# tank_small (MIM 4 x 40 um, ss): f0 3.169 GHz, S21 loss 4.00 dB, NF added 3.63 dB
# (measured); NS 4.987 V against the reference's 4.885 V (not asserted).
tank_small {
  tank_f0/ss FAIL s21_loss_tank/ss FAIL nf_added_tank/ss FAIL pad_v_ps/ss PASS pad_v_pd/ss PASS
}
spiral_short {
  lvs_fail/tt FAIL drc_errors/tt PASS ring_dist/tt PASS spiral_gap/tt PASS spiral_cut/tt PASS
  dnw_dn1/tt PASS tank_f0/tt PASS
}
# clamp_small (400 um clamp, tt): PS 12.37 V and ND 12.90 V cross the clamp and
# FAIL; NS does not cross it (4.98 V against the reference's 4.86 V, measured),
# so it is not asserted here: spiral_narrow and the starter FAIL it.
clamp_small {
  pad_v_ps/tt FAIL pad_v_nd/tt FAIL pad_v_pd/tt PASS
  lvs_fail/tt PASS drc_errors/tt PASS tank_f0/tt PASS
}
spiral_narrow {
  pad_v_nd/tt FAIL pad_v_ns/tt FAIL tank_f0/tt FAIL esd_metal/tt FAIL lvs_fail/tt PASS pad_v_ps/tt PASS
}

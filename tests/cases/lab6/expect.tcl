# Lab 6 cases: case -> {row/corner verdict ...}. The reference is graded whole
# (labs.test lab6-ref-all; its failing rows are in spec/unmet.tsv). Each case
# is graded at the corners it names only (sys_mc at mc; sys_pvt at tt): one
# ngspice process of ~20 s each.
separate {
  mc_fit_gm/mc FAIL mc_fit_cgs/mc FAIL mc_fit_r/mc FAIL mc_sigma_s21/mc PASS
}
residual {
  mc_sigma_gm/mc FAIL mc_fit_gm/mc PASS mc_fit_r/mc PASS mc_sigma_s21/mc PASS mc_stats/mc PASS
}
misprop {
  mc_sigma_s21/mc FAIL mc_sigma_gm/mc PASS mc_fit_gm/mc PASS mc_stats/mc PASS
}
# the fit is the reference's: only the circuit is broken
lna_narrow {
  mc_yield/mc FAIL pvt_pass/tt FAIL mc_fit_gm/mc PASS mc_sigma_gm/mc PASS
}
cpk_6sigma {
  mc_stats/mc FAIL mc_fit_gm/mc PASS mc_sigma_s21/mc PASS
}

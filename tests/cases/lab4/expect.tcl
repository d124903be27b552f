# Lab 4 cases: case -> {row verdict ...}; row = spec id/corner (table1 has no
# corner: table1/-). The reference is graded whole at every corner (labs.test
# lab4-ref-unmet) and tank_cap_small (MIM halved) is the fault; `starter` is
# labs/lab4/starter, the others are case.tcl folders (the reference with edits).
# starter: with the spiral's substrate R its tank sits at 3.34 GHz and the
# loss is 1.43 dB; NS/ND 14.0/13.3 V (the diodes' intended rs)
starter {
  tank_f0/tt FAIL pad_v_ns/tt FAIL pad_v_nd/tt FAIL table1/- FAIL
  s21_loss_tank/tt FAIL pad_v_pd/tt PASS pad_v_ps/tt PASS
}
# no_dnw: the reference's 1100 um^2 Dn1 straight to vss, no tank: the ESD
# voltages drop (no spiral R in the path) but its ~770 fF loads the pad:
# 0.88 dB of S21 (NF 0.04 dB: the loss is reflection, not dissipation)
no_dnw {
  tank_f0/tt FAIL s21_loss_tank/tt FAIL nf_added_tank/tt PASS
  pad_v_pd/tt PASS pad_v_ps/tt PASS pad_v_nd/tt PASS pad_v_ns/tt PASS
}
table1_wrong {
  table1/- FAIL tank_f0/tt PASS
}
no_dp1 {
  pad_v_pd/tt FAIL pad_v_ps/tt FAIL pad_v_nd/tt PASS pad_v_ns/tt PASS tank_f0/tt PASS
  mu_sys/tt PASS
}
# (no_dp1, system: with the re-tuned lab-2 LNA (Cdec 24 units) the system stays
# stable without Dp1, mu_min 1.062 at tt; it was 0.95 near 1.7 GHz with the
# LNA before; without Dp1's capacitance S11_sys misses at ff, -9.6 dB)
# series_tuned: MIM 30.6 x 22 um: the tank is inductive at 2.7 GHz and
# series-resonates with Dn1's 300 fF (a student who tunes the Dn1 + tank
# branch instead of the tank): the pad sees the spiral's R, a dissipative shunt
series_tuned {
  tank_f0/tt FAIL s21_loss_tank/tt FAIL nf_added_tank/tt FAIL nf_added_tank/ss FAIL
}
# System rows (issue 13: the lab-2 reference LNA behind the student's network)
# dp1_reversed: Dp1 forward-biased from vdd into the pad (3.7 mA at tt, 6.1 at
# ff through the LNA's supply); at ff its conductance at the pad, with the
# package, takes the system below mu = 1 (0.979)
dp1_reversed {
  idd_sys/tt FAIL s11_sys/tt PASS mu_sys/ff FAIL
}
dn1_reversed {
  s11_sys/tt FAIL s21_tt_sys/tt FAIL s21_ss_sys/ss FAIL nf_esd/tt FAIL idd_sys/tt PASS
}

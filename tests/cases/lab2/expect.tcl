ref {
    vdd_headroom PASS idd PASS s11 PASS s21_tt PASS s21_ss PASS nf_esd PASS mu PASS bias_start PASS
}
starter {
    s11 FAIL s21_tt FAIL s21_ss FAIL nf_esd FAIL
}
# width_cut: M1 and, with the mirror ratio fixed by MB, its current halve
# together (1.42 mA): same current density, so S21 holds (12.56 dB tt) while the
# input loses its match (S11 -3.7 dB) and NF rises (3.85 dB tt)
width_cut {
    idd PASS s11 FAIL s21_tt PASS s21_ss PASS nf_esd FAIL mu PASS
}
no_ls {
    s11 FAIL s21_tt PASS nf_esd PASS vdd_headroom PASS
}
bias_high {
    vdd_headroom PASS idd FAIL s11 PASS s21_tt PASS nf_esd PASS
}
# nvt: labs/lab2/ref_nvt, the resistor-biased variant of before issue 13 with a
# 3.3 V native cascode and no on-chip decoupling: with the package in lna_stab
# (1 nH VDD, 0.5 nH ground) it is unstable (mu_min 0.13 at tt).
nvt {
    vdd_headroom PASS idd PASS s11 PASS s21_tt FAIL s21_ss PASS nf_esd PASS mu FAIL bias_start PASS
}
no_cascode {
    mu FAIL s21_tt FAIL s21_ss FAIL idd FAIL vdd_headroom FAIL
}
pin_order {
    vdd_headroom PASS idd PASS s11 PASS s21_tt PASS s21_ss PASS nf_esd PASS mu PASS
}
no_startup {
    bias_start FAIL idd PASS s11 PASS s21_tt PASS
}

ref {
    vdd_headroom PASS idd PASS s11 PASS s21_tt PASS s21_ss PASS nf_esd PASS mu PASS
}
starter {
    s11 FAIL s21_tt FAIL s21_ss FAIL nf_esd FAIL
}
width_cut {
    idd PASS s11 FAIL s21_tt FAIL s21_ss PASS nf_esd FAIL nf_esd/ff PASS
}
no_ls {
    s11 FAIL s21_tt PASS nf_esd PASS vdd_headroom PASS
}
bias_high {
    vdd_headroom PASS idd FAIL s11 PASS s21_tt PASS nf_esd PASS
}
nvt {
    vdd_headroom PASS idd PASS s11 PASS s21_tt FAIL s21_ss PASS nf_esd PASS mu PASS
}
no_cascode {
    mu FAIL s21_tt FAIL s21_ss FAIL idd FAIL vdd_headroom FAIL
}
pin_order {
    vdd_headroom PASS idd PASS s11 PASS s21_tt PASS s21_ss PASS nf_esd PASS mu PASS
}

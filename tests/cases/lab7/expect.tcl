# Lab 7 cases: case -> {row/corner verdict ...}. Every case is graded at tt
# only (each verdict names tt): the reference is graded whole at tt/ss/ff by
# labs.test's lab7-ref-all, and a tt-only case costs ~45 s of CPU instead of ~130.
# starter: labs/lab7/starter (pins only): LVS fails, no bench can run (pins
# on no device), DRC of an empty cell is clean.
starter {
  mix_idd/tt FAIL mix_cg/tt FAIL mix_p1db/tt FAIL mix_iip3/tt FAIL mix_nf/tt FAIL
  mix_lo_rf/tt FAIL mix_lo_if/tt FAIL casc_cg/tt FAIL casc_iip3/tt FAIL casc_nf/tt FAIL
  mix_lvs/tt FAIL mix_drc/tt PASS
}
# 8 um switches in both views (measured: cg 1.3 dB, NF 18.7 dB, cascade NF 8.0 dB);
# signed off (DRC, LVS) but the LO no longer steers the tail current
switch_small {
  mix_cg/tt FAIL mix_p1db/tt FAIL mix_iip3/tt FAIL mix_nf/tt FAIL casc_cg/tt FAIL casc_nf/tt FAIL
  mix_idd/tt PASS mix_lo_if/tt PASS mix_lo_rf/tt PASS mix_drc/tt PASS mix_lvs/tt PASS
}
# 6 x 6 um IF cap in both views (measured: LO at the IF 441 mV): only the LO row
cl_small {
  mix_lo_if/tt FAIL
  mix_cg/tt PASS mix_nf/tt PASS mix_idd/tt PASS casc_cg/tt PASS casc_nf/tt PASS mix_drc/tt PASS mix_lvs/tt PASS
}
# a 50 nm met1 sliver: full DRC fails, the circuit and its figures do not change
drc_sliver {
  mix_drc/tt FAIL
  mix_lvs/tt PASS mix_cg/tt PASS mix_nf/tt PASS casc_cg/tt PASS casc_iip3/tt PASS casc_nf/tt PASS
}
# mirror device halved in both views (measured: 2.87 mA, LO at the IF 115 mV;
# NF improves to 9.9 dB: the current the reference does not spend)
bias_high {
  mix_idd/tt FAIL mix_lo_if/tt FAIL
  mix_cg/tt PASS mix_nf/tt PASS casc_nf/tt PASS mix_drc/tt PASS mix_lvs/tt PASS
}

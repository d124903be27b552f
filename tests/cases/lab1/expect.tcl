# Lab 1 cases: case -> {row verdict ...}; row = spec id/corner. The reference is
# graded whole at every corner (labs.test lab1-ref-unmet), the faults at every
# corner; these cases are stated at tt, so they are graded at tt only.
# Figures are with the kit's intended diode rs (docs/kit_corrections.md).
# starter: 1 um^2 diodes carry 600/981 ohm: every pad voltage passes 15 V
# (the bench stops there), where the as-shipped ~0 ohm let PD and NS pass.
starter {
    pad_v_pd/tt FAIL pad_v_ps/tt FAIL pad_v_nd/tt FAIL pad_v_ns/tt FAIL cd_p/tt FAIL cd_n/tt FAIL clamp_leak/tt PASS
}
r_open {
    pad_v_ps/tt PASS cd_p/tt PASS clamp_leak/tt FAIL clamp_ramp/tt FAIL
}
c_open {
    pad_v_pd/tt PASS pad_v_ps/tt FAIL pad_v_nd/tt FAIL pad_v_ns/tt PASS clamp_leak/tt PASS clamp_ramp/tt PASS cd_p/tt PASS
}
# diode_small: a third of the area is 3x the series R: PD 6.07, PS 6.93,
# ND 10.8, NS 9.93 V (with rs ~0 all four passed)
diode_small {
    cd_p/tt FAIL cd_n/tt FAIL pad_v_pd/tt FAIL pad_v_ps/tt FAIL pad_v_nd/tt FAIL pad_v_ns/tt FAIL clamp_leak/tt PASS
}
clamp_small {
    pad_v_ps/tt FAIL pad_v_nd/tt FAIL pad_v_pd/tt PASS pad_v_ns/tt PASS cd_p/tt PASS clamp_leak/tt PASS clamp_ramp/tt PASS
}
# dp_reversed: Dp1 forward-biased by 0.6 V at the leakage bench draws 1.4 uA,
# below the 10 uA row; the case is caught by PD/PS (14 V) and cd_p (612 fF)
dp_reversed {
    pad_v_pd/tt FAIL pad_v_ps/tt FAIL pad_v_nd/tt PASS pad_v_ns/tt PASS cd_p/tt FAIL clamp_leak/tt PASS
}
dn_reversed {
    pad_v_nd/tt FAIL pad_v_ns/tt FAIL pad_v_pd/tt PASS pad_v_ps/tt PASS cd_n/tt FAIL clamp_leak/tt PASS clamp_ramp/tt PASS
}

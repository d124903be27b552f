# Lab 1 cases: case -> {row verdict ...}; row = spec id/corner. The reference is
# graded whole at every corner (labs.test lab1-ref-all), the faults at every
# corner; these cases are stated at tt, so they are graded at tt only.
starter {
    pad_v_pd/tt PASS pad_v_ps/tt FAIL pad_v_nd/tt FAIL pad_v_ns/tt PASS cd_p/tt FAIL cd_n/tt FAIL clamp_leak/tt PASS
}
r_open {
    pad_v_ps/tt PASS cd_p/tt PASS clamp_leak/tt FAIL clamp_ramp/tt FAIL
}
c_open {
    pad_v_pd/tt PASS pad_v_ps/tt FAIL pad_v_nd/tt FAIL pad_v_ns/tt PASS clamp_leak/tt PASS clamp_ramp/tt PASS cd_p/tt PASS
}
diode_small {
    cd_p/tt FAIL cd_n/tt FAIL pad_v_pd/tt PASS pad_v_ps/tt PASS pad_v_nd/tt PASS pad_v_ns/tt PASS clamp_leak/tt PASS
}
clamp_small {
    pad_v_ps/tt FAIL pad_v_nd/tt FAIL pad_v_pd/tt PASS pad_v_ns/tt PASS cd_p/tt PASS clamp_leak/tt PASS clamp_ramp/tt PASS
}
dp_reversed {
    pad_v_pd/tt FAIL pad_v_ps/tt FAIL pad_v_nd/tt PASS pad_v_ns/tt PASS cd_p/tt FAIL clamp_leak/tt FAIL
}
dn_reversed {
    pad_v_nd/tt FAIL pad_v_ns/tt FAIL pad_v_pd/tt PASS pad_v_ps/tt PASS cd_n/tt FAIL clamp_leak/tt PASS clamp_ramp/tt PASS
}

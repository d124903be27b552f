# The fit on separate devices: gm and Cgs at the design bias (M1) regressed on
# the monitor bias measured on another instance (the copy's M1, as if a
# standard monitor cell beside the LNA stood for it). The mc and tt_mm
# sections draw per instance, so the monitor does not track M1: r ~ 0, and
# the grader's note names the separate device.
edits {{file fit.tcl map {
  {set fgm [linfit [column $runs gm_m_ms] [column $runs gm_d_ms]]} {set fgm [linfit [column $runs gm_sep_ms] [column $runs gm_d_ms]]}
  {set fcgs [linfit [column $runs cgs_m_ff] [column $runs cgs_d_ff]]} {set fcgs [linfit [column $runs cgs_sep_ff] [column $runs cgs_d_ff]]}
}}}

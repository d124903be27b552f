# The residual variance left out: the monitor record mapped through the fit
# as sigma_d = a*sigma_m, without sigma_res^2 (the spread at the design bias
# the monitor does not see). With the reference's monitor (r = 0.997 in mc)
# that is 0.2 % low, over the row's 0.1 % (4-digit rounding); at tt_mm the
# mismatch moves both biases as one (r = 1.0000) and the omission is invisible.
edits {{file fit.tcl map {
  {[expr {sqrt($a*$a*[sd $trend]**2 + $var_res)}]} {[expr {sqrt($a*$a*[sd $trend]**2)}]}
}}}

# The sigma mis-propagated: King's term alone (the design-bias gm spread
# through dS21/dgm), the bias-current term left out. For a distributed
# amplifier whose bias is held that might do; here the bias network's current
# spread carries nearly all of the S21 spread and the prediction is ~70x low.
edits {{file fit.tcl map {
  {set sigma_gm [expr {sqrt($gm_sd**2 + ($dgm_did*$sigma_id)**2)}]} {set sigma_gm $gm_sd}
}}}

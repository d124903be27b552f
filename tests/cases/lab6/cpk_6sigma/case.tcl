# Cpk with 6 sigma in the denominator (Cp's two-sided tolerance over 6 sigma
# carried into the one-sided Cpk = (mean - LSL)/(3 sigma)): half the Cpk.
edits {{file fit.tcl map {
  {set cpk [expr {([mean $s21] - $lsl) / (3.0*[sd $s21])}]} {set cpk [expr {([mean $s21] - $lsl) / (6.0*[sd $s21])}]}
}}}

# table1.tcl's resonance function returns omega instead of f (2 pi too high):
# the Table I check fails, the circuit is the reference.
edits {{file table1.tcl map {
  {    return [expr {1.0/(2.0*$pi*sqrt($l_nh*1e-9*$c_ff*1e-15))/1e9}]} {    return [expr {1.0/sqrt($l_nh*1e-9*$c_ff*1e-15)/1e9}]  ;# wrong: omega, not f}
}}}

# Ld's two wire labels deleted: the spiral's pins dangle (xschem names them
# net1, net2); the grader must name the floating net, not hang on a singular matrix.
edits {{file lna.sch map {
  "C {lab_pin.sym} 600 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}\n" ""
  "C {lab_pin.sym} 600 30 0 0 {name=l16 sig_type=std_logic lab=d}\n" ""
}}}

# Dp1 left out: positive stress (PD, PS) has no forward diode to VDD.
edits {{file esd_tank.sch map {
  "C {sky130_fd_pr/diode.sym} 0 -300 0 0 {name=D1 model=diode_pd2nw_05v5 area=490 perim=88.5 spiceprefix=X}\nC {lab_pin.sym} 0 -270 0 0 {name=l4 sig_type=std_logic lab=pad}\nC {lab_pin.sym} 0 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}\n" ""
}}}

# Dp1 drawn the wrong way round (anode on VDD): it conducts from VDD into the
# pad, lifts the LNA's gate bias and its current (system rows, issue 13).
edits {{file esd_tank.sch map {
  {{name=l4 sig_type=std_logic lab=pad}} {{name=l4 sig_type=std_logic lab=vdd}}
  {{name=l5 sig_type=std_logic lab=vdd}} {{name=l5 sig_type=std_logic lab=pad}}
}}}

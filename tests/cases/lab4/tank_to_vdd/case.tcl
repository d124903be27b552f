# The tank's spiral hung between the pad and VDD instead of nt and VSS: a DC
# short from VDD to the LNA's gate; M1 leaves saturation and draws tens of mA
# (system rows, issue 13).
edits {{file esd_tank.sch map {
  {{name=l8 sig_type=std_logic lab=nt}} {{name=l8 sig_type=std_logic lab=pad}}
  {{name=l9 sig_type=std_logic lab=vss}} {{name=l9 sig_type=std_logic lab=vdd}}
}}}

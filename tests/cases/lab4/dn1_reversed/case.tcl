# Dn1 drawn the wrong way round (anode on the pad): it conducts from the pad
# through the tank's spiral to VSS and pulls the LNA's gate to ~0.5 V: the LNA
# is nearly off (system rows, issue 13).
edits {{file esd_tank.sch map {
  {{name=l6 sig_type=std_logic lab=nt}} {{name=l6 sig_type=std_logic lab=pad}}
  {{name=l7 sig_type=std_logic lab=pad}} {{name=l7 sig_type=std_logic lab=nt}}
}}}

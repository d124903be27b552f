# The tank without its deep n-well pocket: Dn1's anode and the tank's ground
# side on the substrate (vss) instead of the isolated node nt, and the two
# DNW junctions gone. The tank no longer resonates between pad and nt.
edits {{file esd_tank.sch map {
  {{name=l6 sig_type=std_logic lab=nt}} {{name=l6 sig_type=std_logic lab=vss}}
  "C {sky130_fd_pr/diode.sym} 800 -300 0 0 {name=D3 model=model__parasitic__diode_pw2dn area=1381.6 perim=148.7 spiceprefix=X}\nC {lab_pin.sym} 800 -270 0 0 {name=l13 sig_type=std_logic lab=nt}\nC {lab_pin.sym} 800 -330 0 0 {name=l14 sig_type=std_logic lab=vdd}\nC {sky130_fd_pr/diode.sym} 1000 -300 0 0 {name=D4 model=model__parasitic__diode_ps2dn area=1695 perim=164.7 spiceprefix=X}\nC {lab_pin.sym} 1000 -270 0 0 {name=l15 sig_type=std_logic lab=vss}\nC {lab_pin.sym} 1000 -330 0 0 {name=l16 sig_type=std_logic lab=vdd}\n" ""
}}}

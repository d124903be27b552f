v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {esd_tank: Ker Fig. 3 network in SKY130 (pad diodes, LC tank in deep n-well, RC power clamp)} -400 -500 0 0 0.3 0.3 {}
T {D2 (Dn1) behind the tank is 1100 um2 of pw2nd_11v0 (~770 fF): NS/ND carry Dn1 AND the spiral's 1.12 ohm DC R, so Dn1's own R must be < 1 ohm (981/1100 = 0.89)} -400 -470 0 0 0.2 0.2 {}
T {D3/D4: the DNW pocket around it (p-well = Dn1 + 2 um a side, DNW + 4 um); C1 retuned for f0 2.62-2.71 GHz over ss-ff with the spiral's substrate R} -400 -450 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=pad}
C {iopin.sym} -400 -250 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/diode.sym} 0 -300 0 0 {name=D1 model=diode_pd2nw_05v5 area=490 perim=88.5 spiceprefix=X}
C {lab_pin.sym} 0 -270 0 0 {name=l4 sig_type=std_logic lab=pad}
C {lab_pin.sym} 0 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/diode.sym} 200 -300 0 0 {name=D2 model=diode_pw2nd_11v0 area=1100 perim=132.66 spiceprefix=X}
C {lab_pin.sym} 200 -270 0 0 {name=l6 sig_type=std_logic lab=nt}
C {lab_pin.sym} 200 -330 0 0 {name=l7 sig_type=std_logic lab=pad}
C {spiral.sym} 400 -300 0 0 {name=L1 model=spiral_n1p5_w60_s2_d450 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l8 sig_type=std_logic lab=nt}
C {lab_pin.sym} 400 -270 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -300 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C1 model=cap_mim_m3_1 W=30.6 L=30.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l11 sig_type=std_logic lab=nt}
C {lab_pin.sym} 600 -270 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/diode.sym} 800 -300 0 0 {name=D3 model=model__parasitic__diode_pw2dn area=1381.6 perim=148.7 spiceprefix=X}
C {lab_pin.sym} 800 -270 0 0 {name=l13 sig_type=std_logic lab=nt}
C {lab_pin.sym} 800 -330 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/diode.sym} 1000 -300 0 0 {name=D4 model=model__parasitic__diode_ps2dn area=1695 perim=164.7 spiceprefix=X}
C {lab_pin.sym} 1000 -270 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -330 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {clamp.sym} 1300 -300 0 0 {name=x1}
C {lab_pin.sym} 1240 -320 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 -280 0 0 {name=l18 sig_type=std_logic lab=vss}

v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {esd_tank: pad diodes, LC tank in deep n-well under Dn1, RC power clamp (Ker Fig. 3 as described in its section III)} -300 -520 0 0 0.35 0.35 {}
T {STARTER: every size is a PLACEHOLDER. Size the diodes, the spiral, the MIM, the wells and the clamp (handout.md).} -300 -480 0 0 0.25 0.25 {}
T {Dp1 (pd2nw): anode pad, cathode vdd} 150 -110 0 0 0.2 0.2 {}
T {Dn1 (pw2nd): cathode pad, anode = its isolated p-well = nt} 150 90 0 0 0.2 0.2 {}
T {LC tank nt -> vss (keep the net name nt)} 150 330 0 0 0.25 0.25 {}
T {spiral (lib/xschem/spiral.sym), p1 = nt} 100 360 0 0 0.2 0.2 {}
T {MIM, c0 = top plate = nt} 100 385 0 0 0.2 0.2 {}
T {deep n-well on vdd:} 440 -200 0 0 0.25 0.25 {}
T {D3 p-well/DNW (nt -> DNW)} 440 -170 0 0 0.2 0.2 {}
T {D4 substrate/DNW (vss -> DNW)} 440 -145 0 0 0.2 0.2 {}
T {RC power clamp (clamp.sch)} 800 -130 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=pad}
C {iopin.sym} -300 -400 0 1 {name=p2 lab=vdd}
C {iopin.sym} -300 300 0 1 {name=p3 lab=vss}
N -300 -400 0 -400 {lab=vdd}
N 0 -400 480 -400 {lab=vdd}
N 480 -400 620 -400 {lab=vdd}
N 620 -400 740 -400 {lab=vdd}
N -300 300 200 300 {lab=vss}
N 200 300 260 300 {lab=vss}
N 260 300 340 300 {lab=vss}
N 340 300 620 300 {lab=vss}
N 620 300 770 300 {lab=vss}
N -300 0 0 0 {lab=pad}
C {sky130_fd_pr/diode.sym} 0 -100 0 0 {name=D1 model=diode_pd2nw_05v5 area=400 perim=80 spiceprefix=X}
N 0 -70 0 0 {lab=pad}
N 0 -130 0 -400 {lab=vdd}
C {sky130_fd_pr/diode.sym} 0 100 0 0 {name=D2 model=diode_pw2nd_05v5 area=289 perim=68 spiceprefix=X}
N 0 0 0 70 {lab=pad}
N 0 130 0 180 {lab=nt}
N 0 180 200 180 {lab=nt}
N 200 180 340 180 {lab=nt}
N 340 180 480 180 {lab=nt}
C {lab_pin.sym} 0 180 0 0 {name=l1 sig_type=std_logic lab=nt}
C {spiral.sym} 200 240 0 0 {name=L1 model=spiral_n4p5_w10_s2_d232 spiceprefix=X}
N 200 180 200 210 {lab=nt}
N 200 270 200 300 {lab=vss}
N 220 240 260 240 {lab=vss}
N 260 240 260 300 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 240 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 340 180 340 210 {lab=nt}
N 340 270 340 300 {lab=vss}
C {sky130_fd_pr/diode.sym} 480 150 0 0 {name=D3 model=model__parasitic__diode_pw2dn area=441 perim=84 spiceprefix=X}
N 480 120 480 -400 {lab=vdd}
C {sky130_fd_pr/diode.sym} 620 230 0 0 {name=D4 model=model__parasitic__diode_ps2dn area=625 perim=100 spiceprefix=X}
N 620 260 620 300 {lab=vss}
N 620 200 620 -400 {lab=vdd}
C {clamp.sym} 850 -50 0 0 {name=x1}
N 740 -400 740 -70 {lab=vdd}
N 740 -70 790 -70 {lab=vdd}
N 770 -30 790 -30 {lab=vss}
N 770 -30 770 300 {lab=vss}

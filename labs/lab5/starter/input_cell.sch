v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {input_cell: pad diodes, LC tank in deep n-well under Dn1, LNA input device, RC power clamp (LVS schematic of the layout)} -300 -540 0 0 0.35 0.35 {}
T {STARTER: every size is a PLACEHOLDER; the layout (cell.tcl, params.tcl) must draw the same devices and nets.} -300 -500 0 0 0.25 0.25 {}
T {Dp1 (pd2nw): anode PAD, cathode VDD} 150 -110 0 0 0.2 0.2 {}
T {Dn1 (pw2nd): cathode PAD, anode = isolated p-well = NT} 150 90 0 0 0.2 0.2 {}
T {LC tank NT -> VSS (spiral, MIM)} 100 340 0 0 0.25 0.25 {}
T {LNA input device M1 (its gate is wired to PAD outside this cell)} 480 -240 0 0 0.2 0.2 {}
T {RC power clamp: R1, C2, inverter M2/M3, clamp M4} 850 -480 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 1 {name=p0 lab=PAD}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 300 0 1 {name=p2 lab=VSS}
C {iopin.sym} -300 180 0 1 {name=p3 lab=NT}
C {iopin.sym} 480 0 0 1 {name=p4 lab=LNA_G}
C {iopin.sym} 620 100 1 0 {name=p5 lab=LNA_S}
C {iopin.sym} 620 -100 3 0 {name=p6 lab=LNA_D}
N -300 -400 0 -400 {lab=VDD}
N 0 -400 900 -400 {lab=VDD}
N 900 -400 1120 -400 {lab=VDD}
N 1120 -400 1160 -400 {lab=VDD}
N 1160 -400 1320 -400 {lab=VDD}
N -300 300 200 300 {lab=VSS}
N 200 300 260 300 {lab=VSS}
N 260 300 420 300 {lab=VSS}
N 420 300 660 300 {lab=VSS}
N 660 300 850 300 {lab=VSS}
N 850 300 900 300 {lab=VSS}
N 900 300 1120 300 {lab=VSS}
N 1120 300 1160 300 {lab=VSS}
N 1160 300 1320 300 {lab=VSS}
N 1320 300 1360 300 {lab=VSS}
N -300 0 0 0 {lab=PAD}
C {sky130_fd_pr/diode.sym} 0 -100 0 0 {name=D1 model=diode_pd2nw_05v5 area=480 perim=208 spiceprefix=X}
N 0 -70 0 0 {lab=PAD}
N 0 -130 0 -400 {lab=VDD}
C {sky130_fd_pr/diode.sym} 0 100 0 0 {name=D2 model=diode_pw2nd_05v5 area=285.6 perim=169.6 spiceprefix=X}
N 0 0 0 70 {lab=PAD}
N 0 130 0 180 {lab=NT}
N -300 180 0 180 {lab=NT}
N 0 180 200 180 {lab=NT}
N 200 180 420 180 {lab=NT}
C {spiral.sym} 200 240 0 0 {name=L1 model=spiral_n2p5_w30_s2_d300 spiceprefix=X}
N 200 180 200 210 {lab=NT}
N 200 270 200 300 {lab=VSS}
N 220 240 260 240 {lab=VSS}
N 260 240 260 300 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 240 2 0 {name=C1 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
N 420 180 420 210 {lab=NT}
N 420 270 420 300 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M1 model=nfet_01v8_lvt L=0.15 W=200 nf=40 mult=1 spiceprefix=X}
N 480 0 580 0 {lab=LNA_G}
N 620 -100 620 -30 {lab=LNA_D}
N 620 30 620 100 {lab=LNA_S}
N 620 0 660 0 {lab=VSS}
N 660 0 660 300 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 900 -250 0 0 {name=R1 W=0.35 L=70 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
N 900 -400 900 -280 {lab=VDD}
N 880 -250 850 -250 {lab=VSS}
N 850 -250 850 300 {lab=VSS}
N 900 -220 900 0 {lab=rc}
N 900 0 900 70 {lab=rc}
N 900 0 1080 0 {lab=rc}
C {lab_pin.sym} 900 0 0 0 {name=l1 sig_type=std_logic lab=rc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
N 900 130 900 300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -120 0 0 {name=M2 model=pfet_01v8 L=0.15 W=200 nf=40 mult=1 spiceprefix=X}
N 1120 -400 1120 -150 {lab=VDD}
N 1120 -120 1160 -120 {lab=VDD}
N 1160 -120 1160 -400 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=M3 model=nfet_01v8 L=0.15 W=40 nf=8 mult=1 spiceprefix=X}
N 1120 150 1120 300 {lab=VSS}
N 1120 120 1160 120 {lab=VSS}
N 1160 120 1160 300 {lab=VSS}
N 1080 -120 1080 0 {lab=rc}
N 1080 0 1080 120 {lab=rc}
N 1120 -90 1120 0 {lab=g}
N 1120 0 1120 90 {lab=g}
N 1120 0 1280 0 {lab=g}
C {lab_pin.sym} 1120 0 0 0 {name=l2 sig_type=std_logic lab=g}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M4 model=nfet_01v8 L=0.15 W=4000 nf=800 mult=1 spiceprefix=X}
N 1320 -400 1320 -30 {lab=VDD}
N 1320 30 1320 300 {lab=VSS}
N 1320 0 1360 0 {lab=VSS}
N 1360 0 1360 300 {lab=VSS}

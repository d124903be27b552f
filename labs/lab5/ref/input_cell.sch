v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {input_cell: lab-5 input cell (Ker Fig. 3 network, RC clamp, LNA input device); written by mksch.tcl from params.tcl} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=PAD}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=NT}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=LNA_G}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=LNA_S}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=LNA_D}
C {sky130_fd_pr/diode.sym} 0 -300 0 0 {name=D1 model=diode_pd2nw_05v5 area=480 perim=208 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=PAD}
C {sky130_fd_pr/diode.sym} 200 -300 0 0 {name=D2 model=diode_pw2nd_11v0 area=1100.0092 perim=369.92 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l3 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 200 -270 0 0 {name=l4 sig_type=std_logic lab=NT}
C {spiral.sym} 400 -300 0 0 {name=L1 model=spiral_n1p5_w60_s2_d450 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l5 sig_type=std_logic lab=NT}
C {lab_pin.sym} 400 -270 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C1 model=cap_mim_m3_1 W=12.5 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -270 0 0 {name=l9 sig_type=std_logic lab=NT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=M1 model=nfet_01v8_lvt L=0.15 W=700 nf=70 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l10 sig_type=std_logic lab=LNA_D}
C {lab_pin.sym} 820 -270 0 0 {name=l11 sig_type=std_logic lab=LNA_S}
C {lab_pin.sym} 780 -300 0 0 {name=l12 sig_type=std_logic lab=LNA_G}
C {lab_pin.sym} 820 -300 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 -300 0 0 {name=R1 W=0.35 L=70 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -270 0 0 {name=l15 sig_type=std_logic lab=rc}
C {lab_pin.sym} 980 -300 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l17 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1200 -270 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M2 model=pfet_01v8 L=0.15 W=400 nf=80 mult=1 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -270 0 0 {name=l20 sig_type=std_logic lab=g}
C {lab_pin.sym} 1380 -300 0 0 {name=l21 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1420 -300 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M3 model=nfet_01v8 L=0.15 W=40 nf=8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l23 sig_type=std_logic lab=g}
C {lab_pin.sym} 1620 -270 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -300 0 0 {name=l25 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1620 -300 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=M4 model=nfet_01v8 L=0.15 W=8000 nf=1600 mult=1 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -270 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -300 0 0 {name=l29 sig_type=std_logic lab=g}
C {lab_pin.sym} 1820 -300 0 0 {name=l30 sig_type=std_logic lab=VSS}

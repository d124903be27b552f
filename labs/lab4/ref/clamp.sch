v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clamp: RC-triggered power clamp (milestone 1, section 6): RC = 1 us, inverter, big nfet} -400 -500 0 0 0.3 0.3 {}
T {M3: 20000 um lvt nfet: in ND the clamp's drop adds to Dn1's, and its gate is driven from the same collapsed rail (~0.9 V): 1.33 A at < 1 V needs this width} -400 -470 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p20 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -300 0 0 {name=R1 W=0.35 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l22 sig_type=std_logic lab=rc}
C {lab_pin.sym} -20 -300 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l24 sig_type=std_logic lab=rc}
C {lab_pin.sym} 200 -270 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M1 model=pfet_01v8 mult=25 L=0.15 W=40 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l27 sig_type=std_logic lab=rc}
C {lab_pin.sym} 420 -270 0 0 {name=l28 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 -300 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M2 model=nfet_01v8 mult=1 L=0.15 W=40 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l30 sig_type=std_logic lab=g}
C {lab_pin.sym} 580 -300 0 0 {name=l31 sig_type=std_logic lab=rc}
C {lab_pin.sym} 620 -270 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=M3 model=nfet_01v8_lvt mult=500 L=0.15 W=40 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l35 sig_type=std_logic lab=g}
C {lab_pin.sym} 820 -270 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -300 0 0 {name=l37 sig_type=std_logic lab=vss}

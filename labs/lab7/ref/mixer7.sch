v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {mixer7: lab-7 single-balanced active mixer (written by mksch.tcl from params.tcl)} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=rf}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=lop}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=lon}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=ifp}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=ifn}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mb
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1
L=0.15
W=160
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=t}
C {lab_pin.sym} 220 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=g}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2
L=0.15
W=40
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=ifp}
C {lab_pin.sym} 420 30 0 0 {name=l10 sig_type=std_logic lab=t}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=lop}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3
L=0.15
W=40
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=ifn}
C {lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=t}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=lon}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 400 0 0 {name=RL1 L=1.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l18 sig_type=std_logic lab=ifp}
C {lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 400 0 0 {name=RL2 L=1.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 430 0 0 {name=l21 sig_type=std_logic lab=ifn}
C {lab_pin.sym} 180 400 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 400 0 0 {name=Rt1 L=0.75 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l23 sig_type=std_logic lab=rf}
C {lab_pin.sym} 400 430 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 400 0 0 {name=Rt2 L=0.75 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l26 sig_type=std_logic lab=rf}
C {lab_pin.sym} 600 430 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 400 0 0 {name=Rb L=3.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l29 sig_type=std_logic lab=g}
C {lab_pin.sym} 800 430 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 780 400 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=Cin model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l32 sig_type=std_logic lab=g}
C {lab_pin.sym} 1000 430 0 0 {name=l33 sig_type=std_logic lab=rf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l34 sig_type=std_logic lab=ifn}
C {lab_pin.sym} 1200 430 0 0 {name=l35 sig_type=std_logic lab=ifp}

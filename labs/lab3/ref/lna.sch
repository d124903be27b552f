v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vss}
C {spiral.sym} 0 300 0 0 {name=Lg spiceprefix=X model=spiral_n2p5_w30_s2_d430}
C {lab_pin.sym} 0 270 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 330 0 0 {name=l6 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 300 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M1
L=0.15
W=700
nf=70
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 300 0 0 {name=l10 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 330 0 0 {name=l11 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M2
L=0.15
W=560
nf=56
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l14 sig_type=std_logic lab=d}
C {lab_pin.sym} 380 100 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 130 0 0 {name=l16 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 100 0 0 {name=l17 sig_type=std_logic lab=vss}
C {spiral.sym} 600 400 0 0 {name=Ls spiceprefix=X model=spiral_n1p5_w30_s3_d200}
C {lab_pin.sym} 600 370 0 0 {name=l19 sig_type=std_logic lab=s}
C {lab_pin.sym} 600 430 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l21 sig_type=std_logic lab=vss}
C {spiral.sym} 600 0 0 0 {name=Ld spiceprefix=X model=spiral_n2p5_w30_s2_d420}
C {lab_pin.sym} 600 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l24 sig_type=std_logic lab=d}
C {lab_pin.sym} 620 0 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=Co model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l30 sig_type=std_logic lab=d}
C {lab_pin.sym} 800 130 0 0 {name=l31 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 500 0 0 {name=Rref L=2.1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 470 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 530 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 500 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MB
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l37 sig_type=std_logic lab=nb}
C {lab_pin.sym} 180 600 0 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 630 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 500 0 0 {name=Rb L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 470 0 0 {name=l42 sig_type=std_logic lab=nb}
C {lab_pin.sym} 300 530 0 0 {name=l43 sig_type=std_logic lab=g}
C {lab_pin.sym} 280 500 0 0 {name=l44 sig_type=std_logic lab=vss}
T {lab 2 LNA, reference: inductively degenerated cascode LNA, 2.7 GHz, VDD 1.2 V} -200 -300 0 0 0.4 0.4 {}
T {Lg in-g, Ls s-vss, Ld vdd-d (spirals, lib/xschem/spiral.sym); Ld resonates with the d-node capacitance (no tank MIM needed), Co output coupling/match (MIM); bias mirror XMB:XM1 = WB:W1} -200 -260 0 0 0.25 0.25 {}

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
C {lab_pin.sym} 0 270 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 330 0 0 {name=l2 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 300 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M1
L=0.15
W=600
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l4 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 330 0 0 {name=l5 sig_type=std_logic lab=s}
C {lab_pin.sym} 380 300 0 0 {name=l6 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 300 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M2
L=0.15
W=300
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l8 sig_type=std_logic lab=d}
C {lab_pin.sym} 420 130 0 0 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 100 0 0 {name=l10 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 100 0 0 {name=l11 sig_type=std_logic lab=vss}
C {spiral.sym} 600 400 0 0 {name=Ls spiceprefix=X model=spiral_n1p5_w30_s3_d225}
C {lab_pin.sym} 600 370 0 0 {name=l12 sig_type=std_logic lab=s}
C {lab_pin.sym} 600 430 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l14 sig_type=std_logic lab=vss}
C {spiral.sym} 600 0 0 0 {name=Ld spiceprefix=X model=spiral_n3p5_w30_s2_d420}
C {lab_pin.sym} 600 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l16 sig_type=std_logic lab=d}
C {lab_pin.sym} 620 0 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=Co model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l18 sig_type=std_logic lab=d}
C {lab_pin.sym} 800 130 0 0 {name=l19 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 100 0 0 {name=Ro L=1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 70 0 0 {name=l20 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 130 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -100 0 0 {name=Rc L=2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -130 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -70 0 0 {name=l24 sig_type=std_logic lab=vc}
C {lab_pin.sym} 180 -100 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=Cc model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l26 sig_type=std_logic lab=vc}
C {lab_pin.sym} 300 -70 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=24 spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 130 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 1200 100 0 0 {name=Rdec W=20 L=2 model=res_generic_po mult=1}
C {lab_pin.sym} 1200 70 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 130 0 0 {name=l31 sig_type=std_logic lab=vdr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=Cdr model=cap_mim_m3_1 W=30 L=30 MF=60 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 0 {name=l32 sig_type=std_logic lab=vdr}
C {lab_pin.sym} 1300 130 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MN3
L=2
W=8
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
C {lab_pin.sym} 20 670 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 730 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 700 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 700 0 0 {name=MN4
L=2
W=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 730 0 0 {name=l39 sig_type=std_logic lab=nr}
C {lab_pin.sym} 180 700 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 700 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 800 0 0 {name=Rs L=2.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 770 0 0 {name=l42 sig_type=std_logic lab=nr}
C {lab_pin.sym} 300 830 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MP6
L=4
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 530 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 500 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 500 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=MP5
L=4
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 530 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 500 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 500 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MP7
L=4
W=40
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 530 0 0 {name=l54 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 500 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 500 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MS1
L=10
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 530 0 0 {name=l58 sig_type=std_logic lab=su}
C {lab_pin.sym} 580 500 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=MS2
L=2
W=1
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
C {lab_pin.sym} 620 670 0 0 {name=l61 sig_type=std_logic lab=su}
C {lab_pin.sym} 620 730 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 700 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 700 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 700 0 0 {name=MS3
L=0.5
W=1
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
C {lab_pin.sym} 820 670 0 0 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 730 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 700 0 0 {name=l67 sig_type=std_logic lab=su}
C {lab_pin.sym} 820 700 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MB
L=0.15
W=32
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
C {lab_pin.sym} 420 670 0 0 {name=l69 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 730 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 700 0 0 {name=l71 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 700 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=MBc
L=0.15
W=16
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
C {lab_pin.sym} 420 870 0 0 {name=l73 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 930 0 0 {name=l74 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 900 0 0 {name=l75 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 900 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 850 0 0 {name=Rb L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 820 0 0 {name=l77 sig_type=std_logic lab=nb}
C {lab_pin.sym} 500 880 0 0 {name=l78 sig_type=std_logic lab=g}
C {lab_pin.sym} 480 850 0 0 {name=l79 sig_type=std_logic lab=vss}
T {lab 2 LNA, reference (issue 13): inductively degenerated cascode LNA, 2.7 GHz, VDD 1.2 V, matched behind the lab-4 tank network} -200 -400 0 0 0.4 0.4 {}
T {Lg in-g, Ls s-vss, Ld vdd-d (spirals); M2 gate on vc = vdd through Rc, held by Cc; Co/Ro output coupling and low-frequency load; Cdec + (Rdec, Cdr) supply decoupling damped against the bond wires; beta multiplier MN3/MN4/Rs/MP5/MP6 with start-up MS1-MS3, MP7 into MB (MB:M1 = 32:600) under its replica cascode MBc} -200 -350 0 0 0.25 0.25 {}

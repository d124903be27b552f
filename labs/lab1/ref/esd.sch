v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lab 1: pad ESD network (Ker et al., Fig. 1): Dp1, Dn1 and an RC-triggered power clamp} -260 -480 0 0 0.4 0.4 {}
T {Diodes sized for 300 fF each at pad 0.6 V, VDD 1.2 V (area um^2, perim um; see handout.md)} -260 -445 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=pad}
N -200 0 0 0 {lab=pad}
C {iopin.sym} -200 -220 0 1 {name=p2 lab=vdd}
N -200 -220 0 -220 {lab=vdd}
C {iopin.sym} -200 220 0 1 {name=p3 lab=vss}
N -200 220 0 220 {lab=vss}
C {sky130_fd_pr/diode.sym} 0 -100 0 0 {name=Dp1 model=diode_pd2nw_05v5 area=495 perim=89 spiceprefix=X}
N 0 -70 0 0 {lab=pad}
N 0 -130 0 -220 {lab=vdd}
C {sky130_fd_pr/diode.sym} 0 100 0 0 {name=Dn1 model=diode_pw2nd_11v0 area=432 perim=83.14 spiceprefix=X}
N 0 70 0 0 {lab=pad}
N 0 130 0 220 {lab=vss}
T {Dp1: anode pad, cathode vdd} 90 -110 0 0 0.2 0.2 {}
T {Dn1: anode vss, cathode pad} 90 90 0 0 0.2 0.2 {}
N 0 -220 300 -220 {lab=vdd}
N 300 -220 300 -200 {lab=vdd}
N 0 220 300 220 {lab=vss}
N 300 220 300 200 {lab=vss}
T {RC-triggered power-rail clamp: R1-C1 timer, three inverters, clamp NMOS Mc} 300 -380 0 0 0.4 0.4 {}
T {During ESD vdd jumps and rc lags (tau = R1*C1): rc low -> gate high -> Mc conducts.} 300 -350 0 0 0.25 0.25 {}
T {At power-up (10 us ramp) rc follows vdd: gate stays low.} 300 -325 0 0 0.25 0.25 {}
N 300 -200 1420 -200 {lab=vdd}
N 300 200 1420 200 {lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 420 -110 0 0 {name=R1 W=0.35 L=80 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -140 0 0 {name=l_r1_top sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -110 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 110 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 420 140 420 200 {lab=vss}
N 420 -80 420 0 {lab=rc}
N 420 0 420 80 {lab=rc}
C {lab_pin.sym} 420 0 0 1 {name=l6 sig_type=std_logic lab=rc}
C {sky130_fd_pr/pfet_01v8.sym} 620 -90 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 90 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 640 -120 640 -200 {lab=vdd}
C {lab_pin.sym} 640 -90 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 640 120 640 200 {lab=vss}
C {lab_pin.sym} 640 90 0 0 {name=l8 sig_type=std_logic lab=vss}
N 600 -90 600 0 {lab=rc}
N 600 0 600 90 {lab=rc}
N 420 0 600 0 {lab=rc}
N 640 -60 640 0 {lab=inv1}
N 640 0 640 60 {lab=inv1}
C {lab_pin.sym} 640 0 0 0 {name=l9 sig_type=std_logic lab=inv1}
C {sky130_fd_pr/pfet_01v8.sym} 840 -90 0 0 {name=MP2 L=0.15 W=10 nf=2 mult=6 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 90 0 0 {name=MN2 L=0.15 W=5 nf=1 mult=12 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 860 -120 860 -200 {lab=vdd}
C {lab_pin.sym} 860 -90 0 0 {name=l10 sig_type=std_logic lab=vdd}
N 860 120 860 200 {lab=vss}
C {lab_pin.sym} 860 90 0 0 {name=l11 sig_type=std_logic lab=vss}
N 820 -90 820 0 {lab=inv1}
N 820 0 820 90 {lab=inv1}
N 640 0 820 0 {lab=inv1}
N 860 -60 860 0 {lab=inv2}
N 860 0 860 60 {lab=inv2}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=inv2}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -90 0 0 {name=MP3 L=0.15 W=50 nf=10 mult=24 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 90 0 0 {name=MN3 L=0.15 W=20 nf=4 mult=6 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1080 -120 1080 -200 {lab=vdd}
C {lab_pin.sym} 1080 -90 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 1080 120 1080 200 {lab=vss}
C {lab_pin.sym} 1080 90 0 0 {name=l14 sig_type=std_logic lab=vss}
N 1040 -90 1040 0 {lab=inv2}
N 1040 0 1040 90 {lab=inv2}
N 860 0 1040 0 {lab=inv2}
N 1080 -60 1080 0 {lab=gate}
N 1080 0 1080 60 {lab=gate}
C {lab_pin.sym} 1080 0 0 0 {name=l15 sig_type=std_logic lab=gate}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 0 0 0 {name=Mc L=0.15 W=100 nf=20 mult=200 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1080 0 1340 0 {lab=gate}
N 1380 -30 1380 -200 {lab=vdd}
N 1380 30 1380 200 {lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l16 sig_type=std_logic lab=vss}

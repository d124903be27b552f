v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {spiral.sym} 0 0 0 0 {name=L1 spiceprefix=X model=spiral_n4p5_w10_s2_d232}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {lab_pin.sym} 20 0 2 0 {name=l3 lab=0}

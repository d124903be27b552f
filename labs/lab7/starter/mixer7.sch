v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {mixer7: your lab-7 mixer (pins only; draw it, or write it from params.tcl as the reference does)} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=rf}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=lop}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=lon}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=ifp}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=ifn}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=vss}

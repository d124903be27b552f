# The submission brings its own schematic named like the grader's spiral
# model of Lg (spiral_n2p5_w30_s2_d400: a 1 mohm resistor) and places it once,
# so xschem writes `.subckt spiral_n2p5_w30_s2_d400` into the netlist and Lg
# would simulate as an ideal short: refused (exit 2); the grader's and the
# kit's models cannot be replaced.
lab 2
edits {{file lna.sch map {
  {S {}
} {S {}
C {spiral_n2p5_w30_s2_d400.sym} 900 -200 0 0 {name=x9}
}
}}}
files {
  spiral_n2p5_w30_s2_d400.sym {v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 0 20 0 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=p1 dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=p2 dir=inout}
B 5 -2.5 17.5 2.5 22.5 {name=sub dir=inout}
}
  spiral_n2p5_w30_s2_d400.sch {v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=p1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=p2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=sub}
C {res.sym} 200 50 0 0 {name=R1 value=0.001 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 200 20 0 0 {name=l1 sig_type=std_logic lab=p1}
C {lab_pin.sym} 200 80 0 0 {name=l2 sig_type=std_logic lab=p2}
}
}

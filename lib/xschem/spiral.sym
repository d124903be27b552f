v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@spiceprefix@name @pinlist @model"
template="name=L1 spiceprefix=X model=spiral_n4p5_w10_s2_d232"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
L 4 -10 -20 -10 20 {}
L 4 -10 20 -10 30 {}
L 4 -10 30 20 30 {}
L 4 20 0 20 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p1 dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=p2 dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=sub dir=inout}
T {@name} 12 -25 0 0 0.2 0.2 {}
T {@model} 12 -12 0 0 0.15 0.15 {}
T {p1} -15 -35 0 0 0.1 0.1 {}
T {p2} -15 25 0 0 0.1 0.1 {}

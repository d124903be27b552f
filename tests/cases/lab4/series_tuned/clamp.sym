v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vdd dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
T {@name} -35 -50 0 0 0.2 0.2 {}
T {RC clamp} -30 -5 0 0 0.2 0.2 {}
T {vdd} -35 -25 0 0 0.15 0.15 {}
T {vss} -35 15 0 0 0.15 0.15 {}

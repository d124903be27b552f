v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One nfet_01v8_lvt device, 4 fingers of 2 um, for the framework tests and the milestone-1 wT bench} -200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.15
W=8
nf=4
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=d}
C {iopin.sym} -20 0 0 1 {name=p2 lab=g}
C {iopin.sym} 20 30 0 0 {name=p3 lab=s}
C {iopin.sym} 20 0 0 0 {name=p4 lab=b}

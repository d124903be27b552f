* SILT lab 2: operating point of nfet_01v8_lvt at a chosen current density
* Device XM1: W total (um), nf fingers, L (um). Vds fixed, drain current forced
* by a servo (E1 drives the gate until the drain sits at VDS with ID flowing).
* Prints gm (S), cgs/cgd/cgg (F), id (A), wt (rad/s = gm/cgg), vgs, vdsat.
* size.tcl scales these per um of width. Run by hand: see docs/architecture.md 2.
.lib {{LIB}} {{CORNER}}
.param WTOT=40 NF=8 LCH=0.15 JD=200 VDS=0.6
* JD in uA/um; ID = JD*WTOT
.param ID={JD*WTOT*1e-6}
I1 vdd d {ID}
Vdd vdd 0 dc 1.8
* servo: gate = 0.5 + 1000*(V(d) - VDS); DC only
E1 g 0 vol='0.5 + 1000*(V(d) - VDS)'
XM1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt L={LCH} W={WTOT} nf={NF}
+ ad={int((NF+1)/2)*WTOT/NF*0.29} as={int((NF+2)/2)*WTOT/NF*0.29}
+ pd={2*int((NF+1)/2)*(WTOT/NF+0.29)} ps={2*int((NF+2)/2)*(WTOT/NF+0.29)}
+ nrd={0.29/WTOT} nrs={0.29/WTOT} sa=0 sb=0 sd=0 mult=1 m=1
.control
  save @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs]
  save @m.xm1.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
  save @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] all
  op
  let gm = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let cgs = -@m.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs]
  let cgd = -@m.xm1.msky130_fd_pr__nfet_01v8_lvt[cgd]
  let cgg = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
  let id = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  let vdsat = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let gds = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
  let wt = gm/cgg
  let vgs = v(g)
  let vds = v(d)
  echo SILT-BEGIN
  print gm cgs cgd cgg id wt vgs vds vdsat gds
  echo SILT-END
.endc
.end

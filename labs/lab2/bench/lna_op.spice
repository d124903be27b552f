* SILT lab 2 bench lna_op: DC operating point of the LNA at VDD = 1.2 V.
* Fixture: the pad diodes (lab 1 network, Dp1 pad->vdd, Dn1 vss->pad) at the
* lead's 0.6 V pad level (see lna_sp.spice for why they are AC-coupled). No RF ports.
* Measures: idd_ma (supply current), vds_margin_v = min(Vds-Vdsat) over the
* input device XM1 and the cascode XM2, plus their parts for the handout.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
.options temp={{TEMP}}
Vdd vdd 0 dc {{VDD}}
* pad DC level seen by the ESD diodes (fixed by the lead: 0.6 V)
Vpad vpad 0 dc 0.6
* diode fixture A: AC-coupled (ideal 1 nF) to the pad, DC held at VPAD through an ideal 1 mH choke
Cdk pad dk 1n
Ldk dk vpad 1m
Xdp dk vdd sky130_fd_pr__diode_pd2nw_05v5 area={{DP_AREA}} perim={{DP_PERIM}}
Xdn 0 dk sky130_fd_pr__diode_pw2nd_05v5 area={{DN_AREA}} perim={{DN_PERIM}}
X1 pad out vdd 0 lna
* output: on-chip coupling cap in the cell; bench holds out at 0 V DC via 50 ohm
Rl out 0 50
.control
  * device op parameters of subckt-internal devices must be saved explicitly
  * (ngspice 45: @m.<x path>.<instance>.m<model>[param]). The cascode model is
  * lvt in the reference and nvt (3.3 V native) in the variant: save both,
  * a missing one only draws a warning.
  save all
  save @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
  save @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  save @m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]
  save @m.x1.xm2.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.x1.xm2.msky130_fd_pr__nfet_03v3_nvt[vds]
  op
  let idd_ma = -i(vdd)*1000
  let vds1 = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat1 = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let id1_ma = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1000
  let gm1_ms = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1000
  let vds2 = 0
  let vdsat2 = 10
  if length(@m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) > 0
    let vds2 = @m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat2 = @m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  end
  if length(@m.x1.xm2.msky130_fd_pr__nfet_03v3_nvt[vds]) > 0
    let vds2 = @m.x1.xm2.msky130_fd_pr__nfet_03v3_nvt[vds]
    let vdsat2 = @m.x1.xm2.msky130_fd_pr__nfet_03v3_nvt[vdsat]
  end
  let m1_margin_v = vds1 - vdsat1
  let m2_margin_v = vds2 - vdsat2
  let vds_margin_v = m1_margin_v
  if m2_margin_v < m1_margin_v
    let vds_margin_v = m2_margin_v
  end
  let pad_dc_v = v(pad)
  echo SILT-BEGIN
  print idd_ma vds_margin_v m1_margin_v m2_margin_v id1_ma gm1_ms pad_dc_v
  echo SILT-END
.endc
.end

* SILT lab 5 system bench sys_sp: the lab-2 reference LNA behind the EXTRACTED
* input cell's ESD network (pad diodes, LC tank, clamp, wiring C as laid out),
* graded as one system at 2.6-2.8 GHz: S11, S21, NF (the brief's "NF with
* ESD"), as labs/lab4/bench/sys_sp.spice does with the schematic (issue 13).
* The cell's own LNA input device is held off (gate and source on VSS, drain
*   on VDD), as in cell_sp.spice: its gate is not on the pad in this cell; the
*   LNA that amplifies is the lab-2 reference, whose M1 is a schematic device.
* The lab-2 reference LNA (subcircuit lna) is in {{DUT}} (lab.tcl `parts`).
* The LNA's input is the pad: Lg runs from the pad to the gate, so the pad
*   sits at the gate bias set by the LNA (no fixture): the diodes see the
*   real DC levels. Port 1 reaches the pad through an ideal 100 pF DC block
*   (the pad is AC-coupled off chip, as in labs/lab2/bench/lna_sp.spice).
* Supplies ideal here; the package (bond wires) is in sys_stab.spice.
* VDD and temperature are {{VDD}} and {{TEMP}} (1.2 V, 27 C when graded;
*   the --pvt grid sets them). NF: ngspice's sp NF takes the source at the
*   circuit temperature T; the IEEE NF has it at T0 = 290 K, so the added
*   noise F-1 scales by T/290.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
.options temp={{TEMP}}
Vdd vdd 0 dc {{VDD}}
* the LNA's own supply current (the clamp and diodes hang on vdd beside it)
Vidd vdd vdd_lna dc 0
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1 p1 pad 100p
Xcell pad vdd 0 ntc 0 0 vdd cell5
Xlna pad out vdd_lna 0 lna
V2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
  save all
  save @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
  save @m.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]
  op
  let idd_ma = i(vidd)*1000
  let m1_margin_v = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m2_margin_v = @m.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vds_margin_v = m1_margin_v
  if m2_margin_v < m1_margin_v
    let vds_margin_v = m2_margin_v
  end
  let pad_dc_v = v(pad)
  set idd_ma = "$&idd_ma"
  set vds_margin_v = "$&vds_margin_v"
  set m1_margin_v = "$&m1_margin_v"
  set m2_margin_v = "$&m2_margin_v"
  set pad_dc_v = "$&pad_dc_v"
  sp lin 21 2.6e9 2.8e9 1
  let s11_worst_db = vecmax(db(s_1_1))
  let s21_db = db(s_2_1[10])
  let s22_db = db(s_2_2[10])
  let tk = 273.15 + {{TEMP}}
  let nf_db = 10*log10(1 + (10^(real(NF[10])/10) - 1)*tk/290)
  let nf_worst_db = 10*log10(1 + (10^(vecmax(real(NF))/10) - 1)*tk/290)
  echo SILT-BEGIN
  echo "idd_ma = $idd_ma"
  echo "vds_margin_v = $vds_margin_v"
  echo "m1_margin_v = $m1_margin_v"
  echo "m2_margin_v = $m2_margin_v"
  echo "pad_dc_v = $pad_dc_v"
  print s11_worst_db s21_db s22_db nf_db nf_worst_db
  echo SILT-END
.endc
.end

* SILT datasheet plot bench (not graded): S21, S11 and NF of the lab-2 LNA
* from 2 to 3.4 GHz, with the input network {{NETNAME}} on the pad.
* Same ports, DC block and diode fixture as labs/lab2/bench/lna_sp.spice:
* the network hangs on the pad through an ideal 1 nF / 1 mH fixture that
* holds it at the 0.6 V pad level (bench elements, not cell parts). The
* network is one of: none (LNA alone), the pad diodes of lab 2's bench, lab
* 4's esd_tank (schematic) or lab 5's extracted input cell (its LNA device
* off, gate at 0 V, as labs/lab5/bench/cell_sp.spice).
* Writes {{RUNDIR}}/sp.dat: frequency (Hz) s21_db s11_db nf_db (NF at T0 = 290 K as
* the graded bench); prints the 2.7 GHz point to cross-check the graded run.
.lib {{LIB}} {{CORNER}}
{{INCLUDES}}
Vdd vdd 0 dc 1.2
Vpad vpad 0 dc 0.6
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1 p1 pad 100p
Cdk pad dk 1n
Ldk dk vpad 1m
{{NET}}
X1 pad out vdd 0 lna
V2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
  * 2.0 to 3.4 GHz in 25 MHz steps: point 28 is 2.7 GHz
  sp lin 57 2e9 3.4e9 1
  let f_ghz = real(frequency)/1e9
  let s21_db = db(s_2_1)
  let s11_db = db(s_1_1)
  let nf_db = 10*log10(1 + (10^(real(NF)/10) - 1)*300.15/290)
  set wr_singlescale
  set wr_vecnames
  wrdata {{RUNDIR}}/sp.dat s21_db s11_db nf_db
  let s21_27_db = s21_db[28]
  let nf_27_db = nf_db[28]
  let f_27_ghz = f_ghz[28]
  echo SILT-BEGIN
  print f_27_ghz s21_27_db nf_27_db
  echo SILT-END
.endc
.end

* SILT lab 5: S21 loss and NF added by the ESD network of the EXTRACTED
* input cell at 2.7 GHz (docs/milestone1.md section 8; rows s21_loss_tank,
* nf_added_tank). The network is a two-port between two 50-ohm ports at the
* pad (port 2 continues the pad through a zero-length through, 1 mohm as in
* labs/lab4/bench/tank_sp.spice: ngspice's .sp noise is singular with two
* ports on one node); VDD (1.2 V) and VSS are AC ground; pad at 0.6 V DC.
* The LNA device of the cell is off (gate 0 V): its gate is not on the pad
* in this cell (Lg sits between them in the LNA).
* nf_added_db: IEEE NF (T0 = 290 K) from ngspice's .sp noise, whose source
* is at 27 C: the added noise F-1 scales by 300.15/290, as lab 4's bench
* (labs/lab4/bench/tank_sp.spice; docs/milestone1.md section 8); nf_27c_db
* is ngspice's figure as printed.
* nf_ga_db: the NF of a passive network at 290 K from its available gain,
* 10log((1-|S22|^2)/|S21|^2), printed as a check.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
V1 pad 0 dc 0.6 ac 1 portnum 1 z0 50
V2 p2 0 dc 0.6 ac 0 portnum 2 z0 50
Rthru pad p2 1m
Vdd vdd 0 dc 1.2
Vss vss 0 dc 0
Vg lg 0 dc 0
Vd ld 0 dc 1.2
Xdut pad vdd vss nt lg 0 ld cell5
.control
  sp lin 11 2.2e9 3.2e9 1
  let s21_loss_db = -db(S_2_1[5])
  let nf_27c_db = real(NF[5])
  let nf_added_db = 10*log10(1 + (10^(real(NF[5])/10) - 1)*300.15/290)
  let nf_ga_db = 10*log10((1 - mag(S_2_2[5])^2)/mag(S_2_1[5])^2)
  let s11_db = db(S_1_1[5])
  let f_check_ghz = frequency[5]/1e9
  echo SILT-BEGIN
  print s21_loss_db nf_added_db nf_27c_db nf_ga_db s11_db f_check_ghz
  echo SILT-END
.endc
.end

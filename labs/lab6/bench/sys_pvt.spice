* SILT lab 6 bench sys_pvt: the LNA system (lab 2's `lna` with lab 4's
* `esd_tank` on its pad) at one process corner ({{CORNER}}) and nine
* temperature x supply points, all in this one ngspice process: the model
* library loads once, `set temp` and `alter vdd` move the point.
* Points p = 1..9: temp -40, 27, 125 C (outer) x VDD 1.08, 1.2, 1.32 V (inner).
* Per point: temp_c_p, vdd_v_p, idd_ma_p (op), s11_worst_db_p (2.6-2.8 GHz),
* s21_db_p and nf_db_p at 2.7 GHz (sp with noise). Fixture as lab 2's lna_sp:
* the pad AC-coupled to port 1 by an ideal 100 pF, the LNA couples its own
* output. NF: ngspice's sp takes the port noise at the circuit temperature
* (checked: a 50 ohm series resistor gives 3.0103 dB at -40, 27 and 125 C);
* the IEEE figure has the source at T0 = 290 K, so F - 1 scales by T/290.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
Vdd vdd 0 dc 1.2
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1 p1 pad 100p
Xesd pad vdd 0 esd_tank
Xlna pad out vdd 0 lna
V2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
  set numdgt = 7
  echo SILT-BEGIN
  set p = 0
  foreach t -40 27 125
    set temp = $t
    foreach v 1.08 1.2 1.32
      let tmp = $p + 1
      set p = "$&tmp"
      alter vdd dc = $v
      op
      let temp_c_$p = $t
      let vdd_v_$p = $v
      let idd_ma_$p = -i(vdd)*1e3
      print temp_c_$p vdd_v_$p idd_ma_$p
      sp lin 21 2.6e9 2.8e9 1
      let s11_worst_db_$p = vecmax(db(s_1_1))
      let s21_db_$p = db(s_2_1[10])
      let nf_db_$p = 10*log10(1 + (10^(real(nf[10])/10) - 1)*($t + 273.15)/290)
      print s11_worst_db_$p s21_db_$p nf_db_$p
    end
  end
  echo SILT-END
.endc
.end

* SILT lab 4: S21 loss and NF added by the ESD network with LC tank at 2.7 GHz
* (docs/milestone1.md section 8): the network alone as a two-port between two
* 50-ohm ports at the pad (port 2 continues the pad towards the LNA through
* a zero-length through); VDD (1.2 V) and VSS are AC ground; pad at
* 0.6 V DC (the LNA gate bias level of the cd rows).
* For comparison, the diodes-only network of Ker Fig. 1 with the SAME diodes
* as the reference tank cell (lab.tcl params DP1_ONLY, DN1_ONLY: Dp1 pad->vdd,
* Dn1 vss->pad, the tank removed) between a 50-ohm source and a 50-ohm load,
* by an .ac run: S21 = 2 V(padb)/V(src); a shunt network at one node has
* S22 = S21 - 1.
* nf_added_db: ngspice .sp noise (port 1 -> port 2). nf_ga_db: the same from
* the available gain, 10log((1-|S22|^2)/|S21|^2) (passive network at 290 K),
* printed as a check; the diodes-only NF is given by that formula.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
V1 pad 0 dc 0.6 ac 1 portnum 1 z0 50
V2 p2 0 dc 0.6 ac 0 portnum 2 z0 50
* the zero-length through: 1 mohm (ngspice's .sp noise is singular with two
* ports on one node: a bare through gave NF = 4.5 dB; 1 mohm adds 9e-5 dB)
Rthru pad p2 1m
Vdd vdd 0 dc 1.2
Vss vss 0 dc 0
Xdut pad vdd vss esd_tank
Vb src 0 dc 0.6 ac 1
Rb1 src padb 50
Rb2 padb bl 50
Vbl bl 0 dc 0.6
XDPB padb vdd {{DP1_ONLY}}
XDNB vss padb {{DN1_ONLY}}
.control
  ac lin 11 2.2e9 3.2e9
  let s21b = 2*v(padb)/v(src)
  let s21_loss_diodes_db = -db(s21b[5])
  let nf_added_diodes_db = 10*log10((1 - mag(s21b[5] - 1)^2)/mag(s21b[5])^2)
  sp lin 11 2.2e9 3.2e9 1
  let s21_loss_db = -db(S_2_1[5])
  * ngspice's sp NF is in dB with the source at 27 C; SILT's NF is IEEE (T0 = 290 K),
  * so the added noise F-1 scales by 300.15/290 (docs/milestone1.md section 8)
  let nf_27c_db = real(NF[5])
  let nf_added_db = 10*log10(1 + (10^(real(NF[5])/10) - 1)*300.15/290)
  let nf_ga_db = 10*log10((1 - mag(S_2_2[5])^2)/mag(S_2_1[5])^2)
  let s11_db = db(S_1_1[5])
  let f_check_ghz = frequency[5]/1e9
  let s21_loss_diodes_db = ac1.s21_loss_diodes_db
  let nf_added_diodes_db = ac1.nf_added_diodes_db
  echo SILT-BEGIN
  print s21_loss_db nf_added_db nf_27c_db nf_ga_db s21_loss_diodes_db nf_added_diodes_db s11_db f_check_ghz
  echo SILT-END
.endc
.end

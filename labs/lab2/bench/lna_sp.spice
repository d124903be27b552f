* SILT lab 2 bench lna_sp: two-port S-parameters and noise of the LNA at 2.6-2.8 GHz.
* Why the diodes hang on a 1 nF / 1 mH fixture: with the kit's scale=1e-6 the diode
*   series rs becomes ~1e-9 ohm; the matrix is then so ill-conditioned that ngspice
*   45 reports KCL errors of 2^-14 A at a lone reverse-biased diode (area 484 and
*   495 um2; 490 clean). Holding the diodes at 0.6 V
*   (the lead's pad level) through a DC-short, RF-open choke keeps that error out
*   of the LNA bias; at 2.7 GHz the fixture is the same shunt junction C.
* Copy A (graded): port 1 -> bench DC block -> pad with the pad diodes (fixture
*   modelling lab 1: Dp1 pad->vdd, Dn1 vss->pad, ~300 fF each at 0.6 V reverse)
*   -> LNA -> bench DC block -> port 2. `.sp ... 1` gives S and NF.
* DC block: the port's 50 ohm sits at 0 V DC; without Cb1 it would pull the
*   gate bias (reached through Lg) to ground. Off-chip, the pad is AC-coupled,
*   so Cb1 is an ideal 100 pF bench element (0.6 ohm at 2.7 GHz), not a cell part.
*   The output needs none: the cell couples `out` through its own MIM cap (a
*   second bench cap in series would leave `out` floating at DC: singular matrix).
* Copy B (with diodes) and copy C (without): 50 ohm source + noiseless 50 ohm
*   load (noisy=0); `.noise` cross-check of the sp NF (agree to 4 digits at
*   tt/ss/ff, see noise_budget.md); S21 of copy C = 2 v(outc)/v(src).
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
.options temp={{TEMP}}
Vdd vdd 0 dc {{VDD}}
* pad DC level seen by the ESD diodes (fixed by the lead: 0.6 V)
Vpad vpad 0 dc 0.6
* --- copy A: ports
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1 p1 pad 100p
* diode fixture A: AC-coupled (ideal 1 nF) to the pad, DC held at VPAD through an ideal 1 mH choke
Cdk pad dk 1n
Ldk dk vpad 1m
Xdp dk vdd sky130_fd_pr__diode_pd2nw_05v5 area={{DP_AREA}} perim={{DP_PERIM}}
Xdn 0 dk sky130_fd_pr__diode_pw2nd_05v5 area={{DN_AREA}} perim={{DN_PERIM}}
X1 pad out vdd 0 lna
V2 out 0 dc 0 ac 0 portnum 2 z0 50
* --- copy B: with diodes, for .noise
VsB sb 0 dc 0 ac 0
RsB sb sb1 50
CbB1 sb1 padb 100p
* diode fixture B: AC-coupled (ideal 1 nF) to the pad, DC held at VPAD through an ideal 1 mH choke
CdkB padb dkB 1n
LdkB dkB vpad 1m
XdpB dkB vdd sky130_fd_pr__diode_pd2nw_05v5 area={{DP_AREA}} perim={{DP_PERIM}}
XdnB 0 dkB sky130_fd_pr__diode_pw2nd_05v5 area={{DN_AREA}} perim={{DN_PERIM}}
XB padb outb vdd 0 lna
RlB outb 0 50 noisy=0
* --- copy C: no diodes (lab 3 reference)
VsC sc 0 dc 0 ac 0
RsC sc sc1 50
CbC1 sc1 padc 100p
XC padc outc vdd 0 lna
RlC outc 0 50 noisy=0
.control
  sp lin 21 2.6e9 2.8e9 1
  let s11db = db(s_1_1)
  let s11_worst_db = vecmax(s11db)
  let s21_db = db(s_2_1[10])
  let s12_db = db(s_1_2[10])
  let s22_db = db(s_2_2[10])
  * ngspice 45 returns NF already in dB (checked: a 50 ohm series resistor
  * between the 50 ohm ports gives NF = 3.0103); do not take 10*log10 again
  * ngspice's sp NF takes the source at the circuit temperature T; the
  * noise figure is defined with the source at T0 = 290 K (IEEE), so the added
  * noise F-1 scales by T/290 (at 27 C: +0.07 to +0.09 dB)
  let nf_27c_db = real(NF[10])
  let nf_db = 10*log10(1 + (10^(real(NF[10])/10) - 1)*(273.15 + {{TEMP}})/290)
  let nf_26_db = 10*log10(1 + (10^(real(NF[0])/10) - 1)*(273.15 + {{TEMP}})/290)
  let nf_28_db = 10*log10(1 + (10^(real(NF[20])/10) - 1)*(273.15 + {{TEMP}})/290)
  * the copies B and C are driven only after sp (an active ac source would upset sp)
  alter VsB acmag=1
  alter VsC acmag=1
  ac lin 1 2.7e9 2.7e9
  let s21_nodiode_db = db(2*v(outc)/v(sc))
  let s21_ac_db = db(2*v(outb)/v(sb))
  * one spectrum plot per noise run (noise1, noise2); F = total output noise /
  * output noise of the source resistor (load noisy=0: the two-port NF excludes
  * the load), both at 27 C like the sp NF. Per-device budget: lna_noise.spice.
  noise v(outb) VsB lin 1 2.7e9 2.7e9 1
  setplot noise1
  let nf_noise_db = 10*log10(onoise_spectrum^2/onoise_rsb^2)
  set nfb = "$&nf_noise_db"
  noise v(outc) VsC lin 1 2.7e9 2.7e9 1
  setplot noise2
  let nf_nodiode_db = 10*log10(onoise_spectrum^2/onoise_rsc^2)
  set nfc = "$&nf_nodiode_db"
  echo SILT-BEGIN
  echo "s11_worst_db = $&sp1.s11_worst_db"
  echo "s21_db = $&sp1.s21_db"
  echo "s12_db = $&sp1.s12_db"
  echo "s22_db = $&sp1.s22_db"
  echo "nf_db = $&sp1.nf_db"
  echo "nf_27c_db = $&sp1.nf_27c_db"
  echo "nf_26_db = $&sp1.nf_26_db"
  echo "nf_28_db = $&sp1.nf_28_db"
  echo "nf_noise_db = $nfb"
  echo "nf_nodiode_db = $nfc"
  echo "s21_nodiode_db = $&ac1.s21_nodiode_db"
  echo "s21_ac_db = $&ac1.s21_ac_db"
  echo SILT-END
.endc
.end

* SILT lab 2 bench lna_stab: Rollet K and Edwards-Sinsky mu of the LNA, 0.1-20 GHz,
* with the same pad-diode fixture and input DC block as lna_sp.spice, and the
* package (issue 13): 1 nH bond wire in series with VDD, 0.5 nH in series with
* the chip ground (vss); ports and supply refer to the board ground (node 0).
* Without the package every LNA here was stable; with it the lab-2 reference
* of before issue 13 gave mu_min = -0.74 (the chip ground and supply ring
* with the bond wires): the row can fail.
*   D = S11 S22 - S12 S21
*   K  = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|)
*   mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)   (mu > 1: unconditionally stable)
* f_mu_min_ghz: where the minimum sits.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
.options temp={{TEMP}}
Vdd vddb 0 dc {{VDD}}
Lbw_vdd vddb vdd 1n
Lbw_vss vss 0 0.5n
Vpad vpad 0 dc 0.6
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1 p1 pad 100p
Cdk pad dk 1n
Ldk dk vpad 1m
Xdp dk vdd sky130_fd_pr__diode_pd2nw_05v5 area={{DP_AREA}} perim={{DP_PERIM}}
Xdn vss dk sky130_fd_pr__diode_pw2nd_05v5 area={{DN_AREA}} perim={{DN_PERIM}}
X1 pad out vdd vss lna
V2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
  sp dec 100 1e8 2e10
  let d = s_1_1*s_2_2 - s_1_2*s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(d)^2)/(2*mag(s_1_2*s_2_1))
  * conj(S11) written out: re - j im
  let c11 = real(s_1_1) - j(imag(s_1_1))
  let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - d*c11) + mag(s_1_2*s_2_1))
  let mu_min = vecmin(mu)
  let k_min = vecmin(k)
  * where the minimum sits (meas on an sp plot segfaults ngspice 45)
  let f_mu_min_ghz = vecmax((mu le mu_min)*real(frequency))/1e9
  echo SILT-BEGIN
  print mu_min k_min f_mu_min_ghz
  echo SILT-END
.endc
.end

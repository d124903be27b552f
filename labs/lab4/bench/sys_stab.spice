* SILT lab 4 system bench sys_stab: stability of the lab-2 reference LNA
* behind this lab's ESD network WITH the package: 1 nH bond wire in series
* with VDD and 0.5 nH in series with the chip ground (issue 13); the ports
* and the supply are referred to the board ground (node 0).
* mu (Edwards-Sinsky) from 0.1 to 20 GHz:
*   D = S11 S22 - S12 S21,  mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)
*   mu > 1 at every frequency: unconditionally stable. mu_min is the graded
*   figure; k_min (Rollet) and f_mu_min_ghz, where the minimum sits, are printed.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
.options temp={{TEMP}}
Vdd vddb 0 dc {{VDD}}
Lbw_vdd vddb vdd 1n
Lbw_vss vss 0 0.5n
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1 p1 pad 100p
Xesd pad vdd vss esd_tank
Xlna pad out vdd vss lna
V2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
  sp dec 100 1e8 2e10
  let d = s_1_1*s_2_2 - s_1_2*s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(d)^2)/(2*mag(s_1_2*s_2_1))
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

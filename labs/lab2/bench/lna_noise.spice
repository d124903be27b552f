* SILT lab 2 bench lna_noise: noise budget of the LNA at 2.7 GHz by .noise,
* input-referred to the 50 ohm source, per device, with and without pad diodes.
* Diagnostic bench for the handout (not a graded row); runnable by hand like
* every bench (docs/architecture.md 2).
* Copy B: 50 ohm source (noisy, 27 C) -> ideal 100 pF DC block -> pad with the
*   pad-diode fixture of lna_sp.spice -> LNA -> 50 ohm load with noisy=0.
* Copy C: the same without the diodes.
* F = (total output noise) / (output noise of the source resistor alone): the
*   load is noiseless because the two-port NF excludes the load's own noise
*   (same definition as the sp NF, checked: a 50 ohm series resistor between
*   50 ohm ports gives 3.010 dB in both). ngspice evaluates both at the circuit
*   temperature T ({{TEMP}} C), so nf_*_db is F with the source at T; nf290_*_db rescales the
*   added noise to the IEEE T0 = 290 K: F290 = 1 + (F - 1)*T/290.
* Shares pct_* = (onoise of the group)^2 / onoise_spectrum^2 * 100, i.e. % of the
*   total output (equivalently input-referred) noise power; pct_src = 100/F.
*   Groups: src (RsB/RsC), lg/ls/ld (the res_generic_m5 R1 inside each spiral:
*   the spiral model's only noisy part; its L and substrate/turn capacitors are
*   noiseless), m1, m2, mb (all BSIM4 sources of the device), bias (head
*   resistors of Rb; its body is a voltage-dependent resistor that
*   ngspice treats as noiseless, see noise_budget.md), dio (pad diodes),
*   rest = 100 - sum (anything not listed: the beta multiplier, Rc, Ro, Rdec,
*   a student's extra resistor).
* Two noise analyses run in this one process (copy B, then copy C), each read
*   from its own spectrum plot (noise1, noise2: with one frequency point no
*   integrated-noise plot is made); copy C checked against a separate
*   process holding only copy C: identical to 6 digits (noise_budget.md).
* The cascode may be nfet_01v8_lvt (reference) or nfet_03v3_nvt (variant):
*   groups start at 0 and a missing vector only prints an error.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
.options temp={{TEMP}}
Vdd vdd 0 dc {{VDD}}
Vpad vpad 0 dc 0.6
* --- copy B: with the pad diodes
VsB sb 0 dc 0 ac 1
RsB sb sb1 50
CbB1 sb1 padb 100p
CdkB padb dkB 1n
LdkB dkB vpad 1m
XdpB dkB vdd sky130_fd_pr__diode_pd2nw_05v5 area={{DP_AREA}} perim={{DP_PERIM}}
XdnB 0 dkB sky130_fd_pr__diode_pw2nd_05v5 area={{DN_AREA}} perim={{DN_PERIM}}
XB padb outb vdd 0 lna
RlB outb 0 50 noisy=0
* --- copy C: no diodes
VsC sc 0 dc 0 ac 1
RsC sc sc1 50
CbC1 sc1 padc 100p
XC padc outc vdd 0 lna
RlC outc 0 50 noisy=0
.control
  let kt4 = 4*1.380649e-23*(273.15 + {{TEMP}})
  * ---------------- copy B
  noise v(outb) VsB lin 1 2.7e9 2.7e9 1
  setplot noise1
  let tot = onoise_spectrum^2
  let f = tot/(onoise_rsb^2)
  let nf_b_db = 10*log10(f)
  let nf290_b_db = 10*log10(1 + (f - 1)*(273.15 + {{TEMP}})/290)
  let nf_bin_db = 10*log10(inoise_spectrum^2/(kt4*50))
  let gm1 = 0
  let gm2 = 0
  let gm2 = 'onoise.m.xb.xm2.msky130_fd_pr__nfet_03v3_nvt'^2
  let gm2 = 'onoise.m.xb.xm2.msky130_fd_pr__nfet_01v8_lvt'^2
  let gm1 = 'onoise.m.xb.xm1.msky130_fd_pr__nfet_01v8_lvt'^2
  let gmb = 0
  let gmb = 'onoise.m.xb.xmb.msky130_fd_pr__nfet_01v8_lvt'^2
  let gbias = 0
  let gbias = onoise_r.xb.xrb.x0.rend1^2 + onoise_r.xb.xrb.x0.rend2^2
  let gdio = onoise_d.xdpb.dsky130_fd_pr__diode_pd2nw_05v5^2 + onoise_d.xdnb.dsky130_fd_pr__diode_pw2nd_05v5^2
  let pct_b_src = 100*onoise_rsb^2/tot
  let pct_b_lg = 100*onoise_r.xb.xlg.r1^2/tot
  let pct_b_ls = 100*onoise_r.xb.xls.r1^2/tot
  let pct_b_ld = 100*onoise_r.xb.xld.r1^2/tot
  let pct_b_m1 = 100*gm1/tot
  let pct_b_m1_id = 100*'onoise.m.xb.xm1.msky130_fd_pr__nfet_01v8_lvt.id'^2/tot
  let pct_b_m2 = 100*gm2/tot
  let pct_b_mb = 100*gmb/tot
  let pct_b_bias = 100*gbias/tot
  let pct_b_dio = 100*gdio/tot
  let pct_b_rest = 100 - pct_b_src - pct_b_lg - pct_b_ls - pct_b_ld - pct_b_m1 - pct_b_m2 - pct_b_mb - pct_b_bias - pct_b_dio
  * keep the scalars as variables before the next analysis changes the current plot
  set nf_b_db = "$&nf_b_db"
  set nf290_b_db = "$&nf290_b_db"
  set nf_bin_db = "$&nf_bin_db"
  set pct_b_src = "$&pct_b_src"
  set pct_b_lg = "$&pct_b_lg"
  set pct_b_ls = "$&pct_b_ls"
  set pct_b_ld = "$&pct_b_ld"
  set pct_b_m1 = "$&pct_b_m1"
  set pct_b_m1_id = "$&pct_b_m1_id"
  set pct_b_m2 = "$&pct_b_m2"
  set pct_b_mb = "$&pct_b_mb"
  set pct_b_bias = "$&pct_b_bias"
  set pct_b_dio = "$&pct_b_dio"
  set pct_b_rest = "$&pct_b_rest"
  * ---------------- copy C
  noise v(outc) VsC lin 1 2.7e9 2.7e9 1
  setplot noise2
  let tot = onoise_spectrum^2
  let f = tot/(onoise_rsc^2)
  let nf_c_db = 10*log10(f)
  let nf290_c_db = 10*log10(1 + (f - 1)*(273.15 + {{TEMP}})/290)
  let gm1 = 0
  let gm2 = 0
  let gm2 = 'onoise.m.xc.xm2.msky130_fd_pr__nfet_03v3_nvt'^2
  let gm2 = 'onoise.m.xc.xm2.msky130_fd_pr__nfet_01v8_lvt'^2
  let gm1 = 'onoise.m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt'^2
  let gmb = 0
  let gmb = 'onoise.m.xc.xmb.msky130_fd_pr__nfet_01v8_lvt'^2
  let gbias = 0
  let gbias = onoise_r.xc.xrb.x0.rend1^2 + onoise_r.xc.xrb.x0.rend2^2
  let pct_c_src = 100*onoise_rsc^2/tot
  let pct_c_lg = 100*onoise_r.xc.xlg.r1^2/tot
  let pct_c_ls = 100*onoise_r.xc.xls.r1^2/tot
  let pct_c_ld = 100*onoise_r.xc.xld.r1^2/tot
  let pct_c_m1 = 100*gm1/tot
  let pct_c_m2 = 100*gm2/tot
  let pct_c_mb = 100*gmb/tot
  let pct_c_bias = 100*gbias/tot
  let pct_c_rest = 100 - pct_c_src - pct_c_lg - pct_c_ls - pct_c_ld - pct_c_m1 - pct_c_m2 - pct_c_mb - pct_c_bias
  echo SILT-BEGIN
  echo "nf_noise_db = $nf_b_db"
  echo "nf290_noise_db = $nf290_b_db"
  echo "nf_inoise_db = $nf_bin_db"
  echo "pct_b_src = $pct_b_src"
  echo "pct_b_lg = $pct_b_lg"
  echo "pct_b_ls = $pct_b_ls"
  echo "pct_b_ld = $pct_b_ld"
  echo "pct_b_m1 = $pct_b_m1"
  echo "pct_b_m1_id = $pct_b_m1_id"
  echo "pct_b_m2 = $pct_b_m2"
  echo "pct_b_mb = $pct_b_mb"
  echo "pct_b_bias = $pct_b_bias"
  echo "pct_b_dio = $pct_b_dio"
  echo "pct_b_rest = $pct_b_rest"
  echo "nf_nodiode_db = $&nf_c_db"
  echo "nf290_nodiode_db = $&nf290_c_db"
  echo "pct_c_src = $&pct_c_src"
  echo "pct_c_lg = $&pct_c_lg"
  echo "pct_c_ls = $&pct_c_ls"
  echo "pct_c_ld = $&pct_c_ld"
  echo "pct_c_m1 = $&pct_c_m1"
  echo "pct_c_m2 = $&pct_c_m2"
  echo "pct_c_mb = $&pct_c_mb"
  echo "pct_c_bias = $&pct_c_bias"
  echo "pct_c_rest = $&pct_c_rest"
  echo SILT-END
.endc
.end

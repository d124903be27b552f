* SILT lab 3 bench zesd_sweep: the cost of Z_ESD. Pad diodes of total capacitance
* C_total swept in front of the lab-2 LNA (no LC tank), at 2.7 GHz; same LNA with
* no diodes as the reference. One ngspice process per corner; sweep by
* `alterparam cnom=...` + `reset`, each result read from the plot the analysis made.
* Figures of merit (lab 3 definition, the LNA with vs without Z_ESD, as Ker
*   eqs. (3)-(5) are written):
*     s21_loss_db = S21(no diodes) - S21(with diodes)   [dB, > 0 is a loss]
*     nf_added_db = NF(with diodes) - NF(no diodes)     [dB, > 0 is worse]
*   (labs 4/5 use the two-port ESD-network figures of docs/milestone1.md 8 instead.)
* Diodes: Dp pad->vdd, Dn vss->pad, both scaled by cnom/600 from the lab-2 sizes
*   (params DP_AREA DP_PERIM DN_AREA DN_PERIM = ~300 fF each at 0.6 V reverse),
*   on the lab-2 fixture: AC-coupled by an ideal {cdkv} (1 nF) and held at the
*   0.6 V pad level by an ideal 1 mH choke, as lab 2's fixture (labs/lab2/bench/
*   lna_sp.spice: with the kit's rs as shipped, ~1e-9 ohm, a lone diode's DC KCL
*   is ill-conditioned). The grader gives the diodes rs = rs_int/area
*   (lib/silt/kit.tcl), so R_ESD is that series resistance seen at the pad.
*   No-diode reference: the same deck with cdkv = 1e-24 F (5.9e13 ohm at 2.7 GHz).
* Copies: A two-port sp (S21, sp NF: ngspice 45 NF vector is already in dB);
*   B 50 ohm source + noiseless 50 ohm load, .noise F (cross-check of sp NF);
*   C no diodes, same as B (.noise reference, Zin of the LNA alone);
*   D the diode fixture alone driven by 1 V ac: Z_ESD = R_ESD + jX_ESD at bias;
*   G one nfet of M1's geometry (params M1_W M1_L M1_NF) at M1's Vgs and Vds = 0:
*     gd0 of eq. (5). m1_geom_ok = 1 when the DUT's XM1 has that geometry.
* Per-point names end in _<cnom> (fF, nominal): c_total_ff_600 is the measured
*   C_total = Im(1/Z_ESD)/w0 of the fixture.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
.param cnom=600 cdkv=1e-24
Vdd vdd 0 dc 1.2
Vpad vpad 0 dc 0.6
* --- copy A: two ports
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1 p1 pad 100p
Cdk pad dk {cdkv}
Ldk dk vpad 1m
Xdp dk vdd sky130_fd_pr__diode_pd2nw_05v5 area={{{DP_AREA}}*cnom/600} perim={{{DP_PERIM}}*cnom/600}
Xdn 0 dk sky130_fd_pr__diode_pw2nd_05v5 area={{{DN_AREA}}*cnom/600} perim={{{DN_PERIM}}*cnom/600}
X1 pad out vdd 0 lna
V2 out 0 dc 0 ac 0 portnum 2 z0 50
* --- copy B: .noise with diodes
VsB sb 0 dc 0 ac 0
RsB sb sb1 50
CbB1 sb1 padb 100p
CdkB padb dkB {cdkv}
LdkB dkB vpad 1m
XdpB dkB vdd sky130_fd_pr__diode_pd2nw_05v5 area={{{DP_AREA}}*cnom/600} perim={{{DP_PERIM}}*cnom/600}
XdnB 0 dkB sky130_fd_pr__diode_pw2nd_05v5 area={{{DN_AREA}}*cnom/600} perim={{{DN_PERIM}}*cnom/600}
XB padb outb vdd 0 lna
RlB outb 0 50 noisy=0
* --- copy C: no diodes
VsC sc 0 dc 0 ac 0
RsC sc sc1 50
CbC1 sc1 padc 100p
XC padc outc vdd 0 lna
RlC outc 0 50 noisy=0
* --- copy D: Z_ESD probe (fixture always connected by 1 nF)
Vz zd 0 dc 0 ac 0
CdkD zd dkD 1n
LdkD dkD vpad 1m
XdpD dkD vdd sky130_fd_pr__diode_pd2nw_05v5 area={{{DP_AREA}}*cnom/600} perim={{{DP_PERIM}}*cnom/600}
XdnD 0 dkD sky130_fd_pr__diode_pw2nd_05v5 area={{{DN_AREA}}*cnom/600} perim={{{DN_PERIM}}*cnom/600}
* --- copy G: gd0 device (drain = source = 0 V, gate at M1's Vgs)
Vgg gg 0 dc 0.6
XG 0 gg 0 0 sky130_fd_pr__nfet_01v8_lvt L={{M1_L}} W={{M1_W}} nf={{M1_NF}} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.control
  set f0 = 2.7e9
  let w0 = 2*pi*2.7e9
  save all
  save @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[w] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[l] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[nf]
  save @m.xg.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xg.msky130_fd_pr__nfet_01v8_lvt[w] @m.xg.msky130_fd_pr__nfet_01v8_lvt[l] @m.xg.msky130_fd_pr__nfet_01v8_lvt[nf]
  * ---------------- LNA parameters (no diodes: cdkv = 1e-24)
  op
  let gm = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  * BSIM4 reports the transcapacitance dQg/dVs: Cgs = -cgs
  let cgs = -@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs]
  let cgd = abs(@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[cgd])
  let cgg = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
  let gds = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
  let vgs = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs]
  let geom_ok = 0
  if abs(@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[w] - @m.xg.msky130_fd_pr__nfet_01v8_lvt[w]) < 1e-9
    if abs(@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[nf] - @m.xg.msky130_fd_pr__nfet_01v8_lvt[nf]) < 0.5
      if abs(@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[l] - @m.xg.msky130_fd_pr__nfet_01v8_lvt[l]) < 1e-9
        let geom_ok = 1
      end
    end
  end
  set gm = "$&gm"
  set cgs = "$&cgs"
  set cgd = "$&cgd"
  set cgg = "$&cgg"
  set gds = "$&gds"
  set vgs = "$&vgs"
  set geom_ok = "$&geom_ok"
  alter vgg dc = $vgs
  op
  let gd0 = @m.xg.msky130_fd_pr__nfet_01v8_lvt[gds]
  set gd0 = "$&gd0"
  * ---------------- no diodes: sp (copy A with cdkv = 1e-24), .noise and Zin (copy C)
  sp lin 1 2.7e9 2.7e9 1
  let s21n = db(s_2_1)
  let nfn = real(NF)
  let z22 = 50*(1 + s_2_2)/(1 - s_2_2)
  let ro = real(z22)
  set s21n = "$&s21n"
  set nfn = "$&nfn"
  set ro = "$&ro"
  alter VsC acmag=1
  ac lin 1 2.7e9 2.7e9
  let zl = v(padc)/(-i(vsc)) - 1/j(2*pi*2.7e9*100e-12)
  let zlr = real(zl)
  let zli = imag(zl)
  let s21cn = db(2*v(outc)/v(sc))
  set zlr = "$&zlr"
  set zli = "$&zli"
  set s21cn = "$&s21cn"
  noise v(outc) VsC lin 1 2.7e9 2.7e9 1
  echo "noise plot (no diodes): $curplot"
  let nfcn = 10*log10(onoise_spectrum^2/onoise_rsc^2)
  set nfcn = "$&nfcn"
  * ---------------- the sweep: every scalar is read in the plot its analysis made and
  * kept as a vector of the const plot (reset keeps const), printed at the end
  setplot const
  let gm_s = $gm
  let cgs_f = $cgs
  let cgd_f = $cgd
  let cgg_f = $cgg
  let gds_s = $gds
  let gd0_s = $gd0
  let vgs_v = $vgs
  let m1_geom_ok = $geom_ok
  let ro_ohm = $ro
  let zin_lna_re_ohm = $zlr
  let zin_lna_im_ohm = $zli
  let s21_nodiode_db = $s21n
  let s21_nodiode_ac_db = $s21cn
  let nf_nodiode_db = $nfn
  let nf_noise_nodiode_db = $nfcn
  alterparam cdkv = 1e-9
  foreach cn {{CNOM}}
    alterparam cnom = $cn
    reset
    sp lin 1 2.7e9 2.7e9 1
    let s21 = db(s_2_1)
    let s11 = db(s_1_1)
    let nf = real(NF)
    set s21 = "$&s21"
    set s11 = "$&s11"
    set nf = "$&nf"
    alter Vz acmag=1
    ac lin 1 2.7e9 2.7e9
    let ze = v(zd)/(-i(vz))
    let zer = real(ze)
    let zei = imag(ze)
    let ctot = 1e15*imag(1/ze)/(2*pi*2.7e9)
    set zer = "$&zer"
    set zei = "$&zei"
    set ctot = "$&ctot"
    alter Vz acmag=0
    alter VsB acmag=1
    noise v(outb) VsB lin 1 2.7e9 2.7e9 1
    echo "noise plot (cnom $cn): $curplot"
    let nfb = 10*log10(onoise_spectrum^2/onoise_rsb^2)
    set nfb = "$&nfb"
    setplot const
    let c_total_ff_$cn = $ctot
    let r_esd_ohm_$cn = $zer
    let x_esd_ohm_$cn = $zei
    let s11_db_$cn = $s11
    let s21_db_$cn = $s21
    let nf_db_$cn = $nf
    let nf_noise_db_$cn = $nfb
  end
  setplot const
  echo SILT-BEGIN
  echo "f0_hz = $f0"
  echo "rs_ohm = 50"
  echo "rl_ohm = 50"
  print gm_s cgs_f cgd_f cgg_f gds_s gd0_s vgs_v m1_geom_ok ro_ohm zin_lna_re_ohm zin_lna_im_ohm
  print s21_nodiode_db s21_nodiode_ac_db nf_nodiode_db nf_noise_nodiode_db
  foreach cn {{CNOM}}
    print c_total_ff_$cn r_esd_ohm_$cn x_esd_ohm_$cn s11_db_$cn s21_db_$cn nf_db_$cn nf_noise_db_$cn
  end
  echo SILT-END
.endc
.end

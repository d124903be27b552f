* SILT lab 6 bench sys_mc: a fixed-seed Monte Carlo of the LNA system (lab 2's
* LNA `lna` with lab 4's ESD network `esd_tank` on its pad) in the method of
* King et al. (refs/002, Table 2): gm and Cgs of the LNA's input device M1 at
* the design bias and at the student's monitor bias, measured on the SAME
* instance in the same run, then S21, NF and Idd of the whole system with
* that same draw.
*
* Sections ({{CORNER}}): `mc` (process, MC_PR_SWITCH=1) or `tt_mm` (mismatch
* only, MC_MM_SWITCH=1) of combined/sky130.lib.spice. Both draw per device
* instance: two identical FETs side by side differ as much as two dice. So a
* separate monitor device does not track M1; the bench measures one anyway
* (M1 of a second, unconnected copy of the LNA: `sep`) to show it.
*
* Seed: `setseed {{MC_SEED}}` once, then `reset` before every run redraws the
* parameters from the seeded generator, so the same seed gives the same
* numbers. `.options seed=N` is re-applied at every `reset` (every run then
* draws the same numbers) and `set rndseed` in .spiceinit did not repeat; the
* first parse draws unseeded, so every measured run follows a `reset`. The
* device order of deck and netlist is part of the draw: fixed for grading.
*
* Probe (a probe station's DC bias on M1, in the circuit): M1's gate, drain
* and source, nets g, d1 and s of the LNA (as lab 2's starter names them),
* are reached by their flattened names (xlna.g, ...)
* through switch resistors, 1 mohm = on, 1 Tohm (noiseless) = off. On, VDD is
* 0 (the cascode M2 is off, so M1's drain current is the probe's), the source
* is at 0 V, a current source feeds the drain with Id and an ideal amplifier
* (gain 1e4) drives the gate until the drain sits at Vds: fixed Vds and Id,
* as King's bias conditions. One op per bias, no iteration.
*
* Output, per run k = 1..MC_RUNS: gm_d_ms_k cgs_d_ff_k id_d_ma_k (design
* bias: M1's own nominal Vds = V(d1) - V(s) and Id in the system at 27 C,
* 1.2 V; id_d shows the probe reached M1), gm_m_ms_k cgs_m_ff_k
* id_m_ma_k (monitor bias MON_VDS_V, MON_ID_MA), gm_sep_ms_k cgs_sep_ff_k (the copy's M1
* at the monitor bias), then the system released: id1_ma_k gm1_ms_k (M1 in the
* circuit), idd_ma_k, s21_db_k, nf_db_k at 2.7 GHz (NF IEEE, T0 = 290 K, as
* lab 2). Trend, j = 1..TREND_RUNS (further draws, monitor bias only: the
* fab's long-term monitor record): gm_t_ms_j cgs_t_ff_j. Nominal (the
* section's switch off = tt): *_nom, and sens_*_lo/_hi with M1's gate forced
* to its nominal voltage -/+ 5 mV through a 1 mH choke (drain, source free).
* Cgs is BSIM4's intrinsic op-point Cgs (-dQg/dVs); the overlap W*cgso is
* fixed by the model card and varies in neither section.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
Vdd vdd 0 dc 1.2
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
* off-chip AC coupling of the pad (as lab 2's lna_sp)
Cb1 p1 pad 100p
Xesd pad vdd 0 esd_tank
Xlna pad out vdd 0 lna
V2 out 0 dc 0 ac 0 portnum 2 z0 50
* probe of M1 (off: 1 Tohm; Ipd 0 and Vpref 0 keep the amplifier at 0 V)
Rpg xlna.g pg 1e12 noisy=0
Rpd xlna.d1 pd 1e12 noisy=0
Rps xlna.s 0 1e12 noisy=0
Ipd 0 pd dc 0
Rpdl pd 0 1e9 noisy=0
Vpref pref 0 dc 0
Epg pg 0 pd pref 1e4
* gate force for the nominal sensitivity points (choke: an RF open)
Rsg xlna.g sg1 1e12 noisy=0
Lsg sg1 sg 1m
Vsg sg 0 dc 0.6
* the separate device: M1 of a second copy of the LNA (own supply, no RF)
Vddc vddc 0 dc 1.2
Xcopy inc outc vddc 0 lna
Cinc inc 0 1p
Routc outc 0 50
Rcg xcopy.g cg 1e12 noisy=0
Rcd xcopy.d1 cd 1e12 noisy=0
Rcs xcopy.s 0 1e12 noisy=0
Icd 0 cd dc 0
Rcdl cd 0 1e9 noisy=0
Vcref cref 0 dc 0
Ecg cg 0 cd cref 1e4
.control
  set numdgt = 10
  echo SILT-BEGIN
  echo "mc_runs = {{MC_RUNS}}"
  echo "trend_runs = {{TREND_RUNS}}"
  echo "mc_seed = {{MC_SEED}}"
  echo "mon_vds_v = {{MON_VDS_V}}"
  echo "mon_id_ma = {{MON_ID_MA}}"
  * --- nominal: the section with its switch off is tt
  alterparam MC_PR_SWITCH=0
  alterparam MC_MM_SWITCH=0
  reset
  op
  * design bias: M1's own Vds and Id in the system (6 digits: the definition)
  let tmp = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  set idn = "$&tmp"
  let tmp = v(xlna.d1) - v(xlna.s)
  set vdsn = "$&tmp"
  let tmp = v(xlna.g)
  set vgn = "$&tmp"
  let id_nom_ma = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
  let vds_nom_v = v(xlna.d1) - v(xlna.s)
  let vgs_nom_v = v(xlna.g) - v(xlna.s)
  let gm_nom_ms = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
  let cgs_nom_ff = -@m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs]*1e15
  let idd_nom_ma = -i(vdd)*1e3
  print id_nom_ma vds_nom_v vgs_nom_v gm_nom_ms cgs_nom_ff idd_nom_ma
  sp lin 1 2.7e9 2.7e9 1
  let s21_nom_db = db(s_2_1)
  let nf_nom_db = 10*log10(1 + (10^(real(nf)/10) - 1)*300.15/290)
  print s21_nom_db nf_nom_db
  * sensitivity: gate -/+ 5 mV
  alter rsg = 1m
  foreach side lo hi
    strcmp islo $side lo
    if $islo = 0
      alter vsg dc = $vgn - 0.005
    else
      alter vsg dc = $vgn + 0.005
    end
    op
    let sens_id_ma_$side = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
    let sens_gm_ms_$side = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
    let sens_cgs_ff_$side = -@m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs]*1e15
    print sens_id_ma_$side sens_gm_ms_$side sens_cgs_ff_$side
    sp lin 1 2.7e9 2.7e9 1
    let sens_s21_db_$side = db(s_2_1)
    print sens_s21_db_$side
  end
  alter rsg = 1e12
  * --- Monte Carlo: the section's own switch back on
  strcmp ismc {{CORNER}} mc
  if $ismc = 0
    alterparam MC_PR_SWITCH=1
  else
    alterparam MC_MM_SWITCH=1
  end
  setseed {{MC_SEED}}
  set k = 0
  repeat {{MC_RUNS}}
    reset
    let tmp = $k + 1
    set k = "$&tmp"
    * probe on (M1 and the copy's M1)
    alter vdd dc = 0
    alter vddc dc = 0
    alter rpg = 1m
    alter rpd = 1m
    alter rps = 1m
    alter rcg = 1m
    alter rcd = 1m
    alter rcs = 1m
    * design bias on M1; the copy already at the monitor bias
    alter ipd dc = $idn
    alter vpref dc = $vdsn
    alter icd dc = {{MON_ID_MA}}e-3
    alter vcref dc = {{MON_VDS_V}}
    op
    let gm_d_ms_$k = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
    let cgs_d_ff_$k = -@m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs]*1e15
    let id_d_ma_$k = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
    let vds_d_v_$k = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
    let gm_sep_ms_$k = @m.xcopy.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
    let cgs_sep_ff_$k = -@m.xcopy.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs]*1e15
    print gm_d_ms_$k cgs_d_ff_$k id_d_ma_$k vds_d_v_$k gm_sep_ms_$k cgs_sep_ff_$k
    * monitor bias on M1, no reset: the same draw
    alter ipd dc = {{MON_ID_MA}}e-3
    alter vpref dc = {{MON_VDS_V}}
    op
    let gm_m_ms_$k = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
    let cgs_m_ff_$k = -@m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs]*1e15
    let id_m_ma_$k = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
    let vds_m_v_$k = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
    print gm_m_ms_$k cgs_m_ff_$k id_m_ma_$k vds_m_v_$k
    * probe off: the system as built
    alter ipd dc = 0
    alter vpref dc = 0
    alter icd dc = 0
    alter vcref dc = 0
    alter rpg = 1e12
    alter rpd = 1e12
    alter rps = 1e12
    alter rcg = 1e12
    alter rcd = 1e12
    alter rcs = 1e12
    alter vdd dc = 1.2
    alter vddc dc = 1.2
    op
    let id1_ma_$k = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
    let gm1_ms_$k = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
    let idd_ma_$k = -i(vdd)*1e3
    print id1_ma_$k gm1_ms_$k idd_ma_$k
    sp lin 1 2.7e9 2.7e9 1
    let s21_db_$k = db(s_2_1)
    let nf_db_$k = 10*log10(1 + (10^(real(nf)/10) - 1)*300.15/290)
    print s21_db_$k nf_db_$k
  end
  * --- trend: further draws at the monitor bias only
  set k = 0
  repeat {{TREND_RUNS}}
    reset
    let tmp = $k + 1
    set k = "$&tmp"
    alter vdd dc = 0
    alter rpg = 1m
    alter rpd = 1m
    alter rps = 1m
    alter ipd dc = {{MON_ID_MA}}e-3
    alter vpref dc = {{MON_VDS_V}}
    op
    let gm_t_ms_$k = @m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
    let cgs_t_ff_$k = -@m.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs]*1e15
    print gm_t_ms_$k cgs_t_ff_$k
  end
  echo SILT-END
.endc
.end

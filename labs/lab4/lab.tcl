title   "Lab 4: LC tank in deep n-well (Ker Fig. 3), Table I recomputed, loss and pad voltage against L"
cell    esd_tank
files   {esd_tank.sch clamp.sch clamp.sym table1.tcl}
benches {
  tank_f0    {template bench/tank_f0.spice    corners {tt ss ff}}
  tank_sp    {template bench/tank_sp.spice    corners {tt ss ff}}
  tank_pulse {template bench/tank_pulse.spice corners {tt ss ff}}
  sys_sp     {template bench/sys_sp.spice     corners {tt ss ff}}
  sys_stab   {template bench/sys_stab.spice   corners {tt ss ff}}
}
# the diodes-only comparison in tank_sp uses the reference cell's own Dp1/Dn1
params  {
  DP1_ONLY "sky130_fd_pr__diode_pd2nw_05v5 area=490 perim=88.5"
  DN1_ONLY "sky130_fd_pr__diode_pw2nd_11v0 area=1100 perim=132.66"
}
faults  {
  tank_cap_small {file esd_tank.sch map {{model=cap_mim_m3_1 W=30.6 L=30.6} {model=cap_mim_m3_1 W=15.3 L=30.6}} expect_fail {tank_f0 s21_loss_tank} corners {ss}}
}
checks  {
  table1_err_pct {script table1.tcl call table1_f0 expect {3.0892 2.8498 2.6885 2.6038 2.5968}}
}
# table1_expect: ideal f0 = 1/(2 pi sqrt(L C)) in GHz of the five L/C pairs of
# Ker Table I (refs/000), column order 1..5, computed independently of
# table1.tcl (python3: 1/(2*pi*sqrt(L*1e-9*C*1e-15))/1e9, 4 digits).
table1_expect {3.0892 2.8498 2.6885 2.6038 2.5968}
# parts: the system benches (sys_*) put the lab-2 reference LNA behind the
# student's ESD network: lab 2's reference lna joins the DUT netlist (always
# the reference, even if the folder holds an lna.sch: the sys rows grade the
# network; issue 13)
parts   {lna {lab 2 from ref}}

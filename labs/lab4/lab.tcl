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
params  {}
faults  {
  tank_cap_small {file esd_tank.sch map {{model=cap_mim_m3_1 W=27.8 L=27.8} {model=cap_mim_m3_1 W=13.9 L=27.8}} expect_fail {tank_f0 s21_loss_tank} corners {ss}}
}
checks  {
  table1_err_pct {script table1.tcl call table1_f0 expect {3.0892 2.8498 2.6885 2.6038 2.5968}}
}
# table1_expect: ideal f0 = 1/(2 pi sqrt(L C)) in GHz of the five L/C pairs of
# Ker Table I (refs/000), column order 1..5, computed independently of
# table1.tcl (python3: 1/(2*pi*sqrt(L*1e-9*C*1e-15))/1e9, 4 digits).
table1_expect {3.0892 2.8498 2.6885 2.6038 2.5968}
# uses: the system benches (sys_*) put the lab-2 reference LNA behind the
# student's ESD network: the grader netlists it for {{LNA}} (issue 13)
uses    {LNA {lab 2 cell lna}}

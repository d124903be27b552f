title   "Lab 6: the LNA system over corners and a fixed-seed Monte Carlo; the gm regression of King et al. and the predicted spread of S21"
# no cell of its own: the benches take lab 2's LNA and lab 4's ESD network
# (the student's own lna.sch / esd_tank.sch if the folder holds them, else
# the references as they stand)
cell    {}
parts   {lna 2 esd_tank 4}
files   {fit.tcl monitor.tcl}
# the monitor bias of M1 the student chooses (monitor.tcl, a data dict)
inputs  {file monitor.tcl names {MON_VDS_V {0.05 1.8} MON_ID_MA {0.01 20}}}
benches {
  sys_pvt {template bench/sys_pvt.spice corners {tt ss ff sf fs}}
  sys_mc  {template bench/sys_mc.spice  corners {mc tt_mm}}
}
# 30 runs per section, one ngspice process each; 60 further draws at the
# monitor bias stand for the fab's monitor record. The seed and the device
# order (deck, then netlist) fix the draws.
params  {MC_RUNS 30 TREND_RUNS 60 MC_SEED 1}
# fit.tcl's analyse, run on the same numbers as the grader's own fit
analysis {script analysis.tcl proc ::lab6::analyse}
faults  {}

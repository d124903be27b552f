title   "Lab 3: the cost of Z_ESD: pad diodes (100 fF to 1.2 pF) in front of the lab-2 LNA, simulation vs Ker eqs. (3)-(5)"
cell    lna
pins    {in out vdd vss}
files   {lna.sch zesd.tcl}
graded  0
benches {
  zesd_sweep {template bench/zesd_sweep.spice corners {tt ss ff}}
}
params  {
  CNOM {100 200 300 450 600 900 1200}
  DP_AREA 490 DP_PERIM 88.5
  DN_AREA 289 DN_PERIM 68
  M1_W 700 M1_L 0.15 M1_NF 70
}
compare {
  script zesd.tcl
  bench zesd_sweep
  procs {gm_eq3 gt_eq4 nf_eq5 predict}
  call predict
  tol_s21_db 0.2
  tol_nf_db 0.2
  time_s 10
}

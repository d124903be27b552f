title   "Lab 1: pad ESD network of Ker Fig. 1: Dp1/Dn1 at 300 fF and an RC-triggered power clamp, four-mode pulse bench"
cell    esd
pins    {pad vdd vss}
files   {esd.sch}
benches {
  esd_pulse  {template bench/esd_pulse.spice  corners {tt ss ff}}
  diode_cap  {template bench/diode_cap.spice  corners {tt ss ff}}
  clamp_dc   {template bench/clamp_dc.spice   corners {tt ss ff}}
  clamp_ramp {template bench/clamp_ramp.spice corners {tt ss ff}}
}
params  {}
faults  {
  clamp_r_open {file esd.sch map {{name=l_r1_top sig_type=std_logic lab=vdd} {name=l_r1_top sig_type=std_logic lab=rc}} expect_fail {clamp_leak clamp_ramp} corners {tt}}
  clamp_c_open {file esd.sch map {{N 420 140 420 200 {lab=vss}} {N 420 140 420 0 {lab=rc}}} expect_fail {pad_v_ps pad_v_nd} corners {tt}}
}

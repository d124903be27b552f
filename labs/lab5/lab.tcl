title   "Lab 5: the input cell laid out (Magic), full DRC, LVS, extraction and re-simulation (SKY130)"
cell    input_cell
pins    {PAD VDD VSS NT LNA_G LNA_S LNA_D}
files   {cell.tcl params.tcl input_cell.sch}
flow    {script flow.tcl proc ::lab5::run bench cell_layout}
benches {
  cell_f0    {template bench/cell_f0.spice    corners {tt ss ff}}
  cell_sp    {template bench/cell_sp.spice    corners {tt ss ff}}
  cell_pulse {template bench/cell_pulse.spice corners {tt ss ff}}
  sys_sp     {template bench/sys_sp.spice     corners {tt ss ff}}
}
params  {}
faults  {
  guard_ring_removed {file cell.tcl map {{ring [expr {$fault ne "guard_ring_removed"}]]} {ring 0]}} expect_fail {ring_dist} corners {tt}}
  dnw_removed {file cell.tcl map {{$fault eq "dnw_removed"} {1}} expect_fail {lvs_fail dnw_dn1} corners {tt}}
}
# parts: sys_sp puts the lab-2 reference LNA behind the extracted cell: lab
# 2's reference lna joins the DUT netlist (issue 13)
parts   {lna {lab 2 from ref}}

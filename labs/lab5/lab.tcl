title   "Lab 5: the input cell laid out (Magic), full DRC, LVS, extraction and re-simulation (SKY130)"
cell    input_cell
pins    {PAD VDD VSS NT LNA_G LNA_S LNA_D}
files   {cell.tcl params.tcl input_cell.sch}
flow    {script flow.tcl proc ::lab5::run bench cell_layout}
# ref_s: the reference's own cell_pulse time at its slowest corner (s): 8.4 s at
# ss (tt 7.9, ff 3.7; 2 cores, SILT_JOBS=2, one section of the model library,
# the bench's 10 pF rail capacitance; measured 2026-12-16). limit_s: 5x that
# (42 s) would stop an undersized clamp, which runs 4.5-5x longer (400 um:
# 38-44 s at tt, PS and ND at 12-13 V): such a design must get its figures,
# so the limit stays at 140 s (5x the 28 s the reference took before the rail
# capacitance).
benches {
  cell_f0    {template bench/cell_f0.spice    corners {tt ss ff}}
  cell_sp    {template bench/cell_sp.spice    corners {tt ss ff}}
  cell_pulse {template bench/cell_pulse.spice corners {tt ss ff} ref_s 8.4 limit_s 140}
  sys_sp     {template bench/sys_sp.spice     corners {tt ss ff}}
}
params  {}
# dnw_removed: LVS (NT merges into VSS through the substrate) and dnw_dn1
# catch it; no DRC rule can (measured on the faulted GDS: Magic drc(full) 0,
# KLayout sky130A_mr.drc with feol/beol 0 violations). Every deep-n-well rule
# of both decks is a rule on a DNW shape: Magic's dnwell.2/3 (width,
# spacing), nwell.7 (n-well to DNW), nwell.5a (nwell_missing = dnwell grown
# 0.4 um, not the shrunk dnwell, not nwell), dnwell.5 (p+ straddling DNW)
# and tunm.6a, the only "must be in Deep N-well" rule ("SONOS nFET must be
# in Deep N-well": dnwell_missing = nsonos); KLayout's dnwell.1/2 and
# nwell.6 (dnwell.enclosing(nwell holes, 1.03)), a two-layer check that
# reports nothing where the DNW is absent. Without the DNW, Dn1 is an
# ordinary pw2nd diode in the substrate, a legal device (the kit's own pad
# diodes sit there): the fault changes connectivity, not geometry rules.
faults  {
  guard_ring_removed {file cell.tcl map {{ring [expr {$fault ne "guard_ring_removed"}]]} {ring 0]}} expect_fail {ring_dist} corners {tt}}
  dnw_removed {file cell.tcl map {{$fault eq "dnw_removed"} {1}} expect_fail {lvs_fail dnw_dn1} corners {tt}}
  net_shorted {file cell.tcl map {{lassign [shift [dict get $ln bbox] $lx 100] a b c e} {lassign [shift [dict get $ln S] $lx 100] a b; lassign [shift [dict get $ln D] $lx 100] - - - e; r m2 $a $b [expr {$a+0.5}] $e; lassign [shift [dict get $ln bbox] $lx 100] a b c e}} expect_fail {lvs_fail} corners {tt}}
  net_opened {file cell.tcl map {{    r m3 [lindex $mbot 2] -12 [expr {$p1x+$h-2}] 3} {}} expect_fail {lvs_fail} corners {tt}}
  spacing_cut {file cell.tcl map {{    r m3 -10 $ys0 10 [expr {-$rin-0.2}]} {    r m3 -10 $ys0 10 [expr {-$rin-0.2}]; r m3 10 [expr {$ys0+11}] 12 [expr {$ys0+13}]; r m3 10 [expr {$ys0+13.1}] 12 [expr {$ys0+15}]}} expect_fail {drc_errors} corners {tt}}
  fingers_changed {file cell.tcl map {{set ln [::silt::layout::mag::mos nfetlvt [dict get $L w] [dict get $L l] [dict get $L nf]} {set ln [::silt::layout::mag::mos nfetlvt [expr {[dict get $L w]*2.5}] [dict get $L l] [expr {[dict get $L nf]*2/5}]}} expect_fail {lvs_fail} corners {tt}}
}
# parts: sys_sp puts the lab-2 reference LNA behind the extracted cell: lab
# 2's reference lna joins the DUT netlist (issue 13)
parts   {lna {lab 2 from ref}}

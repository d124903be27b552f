title   "Lab 7: a single-balanced downconversion mixer behind the protected LNA, 2.7 GHz to 100 MHz, VDD 1.2 V, laid out and signed off (SKY130)"
cell    mixer7
pins    {rf lop lon ifp ifn ib vdd vss}
files   {params.tcl cell.tcl mixer7.sch}
# the benches run on the extracted layout (flow.tcl: dut.spice = extracted
# mixer7 + wrapper `mixer` + the lab-2 reference LNA `lna`)
flow    {script flow.tcl proc ::lab7::run bench mix_layout}
benches {
  mix_conv {template bench/mix_conv.spice corners {tt ss ff}}
  mix_ip3  {template bench/mix_ip3.spice  corners {tt ss ff}}
  mix_nf   {template bench/mix_nf.spice   corners {tt ss ff}}
  casc_ip3 {template bench/casc_ip3.spice corners {tt ss ff}}
}
# LO from the bench: 2.6 GHz, common mode LO_CM, LO_AMP peak per side;
# IB: the bias reference current; pad-diode sizes of the lab-2 LNA fixture
# (labs/lab2/lab.tcl); two-tone levels (dBm per tone, negated)
params  {
  LO_CM 1.0 LO_AMP 0.3 IB 100u
  IP3_PIN 30 CASC_PIN 30
  DP_AREA 490 DP_PERIM 88.5
  DN_AREA 289 DN_PERIM 68
}
faults  {
  lo_switch_small {file params.tcl map {{msw    {w 4 l 0.15 nf 10}} {msw    {w 4 l 0.15 nf 2}}} expect_fail {mix_lvs mix_cg} corners {tt}}
  tail_open {file cell.tcl map {{M1  [dict get $P m1]  14 1 {S vss L2 D t R2 G g L1}} {M1  [dict get $P m1]  14 0 {D t R2 G g L1}}} expect_fail {mix_lvs mix_cg casc_cg} corners {tt}}
  if_load_shorted {file cell.tcl map {{    r m1 -5 -3 66 -2
} {    r m1 -5 -3 66 -2
    riser ifp 68 68.8 25
    stack 3 4 68.2 24.2 68.6 24.8
}} expect_fail {mix_lvs mix_cg casc_cg} corners {tt}}
}

title   "Lab 2: inductively degenerated cascode LNA, 2.7 GHz, VDD 1.2 V (SKY130)"
cell    lna
pins    {in out vdd vss}
# lna_op reads Vds/Vdsat of the input device and the cascode by these names
devices {M1 nfet_01v8_lvt M2 nfet_0(1v8_lvt|3v3_nvt)}
files   {lna.sch}
benches {
  lna_op   {template bench/lna_op.spice   corners {tt ss ff}}
  lna_sp   {template bench/lna_sp.spice   corners {tt ss ff}}
  lna_stab {template bench/lna_stab.spice corners {tt ss ff}}
  lna_start {template bench/lna_start.spice corners {tt ss ff}}
}
params  {
  DP_AREA 490 DP_PERIM 88.5
  DN_AREA 289 DN_PERIM 68
}
faults  {
  lna_width_cut {file lna.sch map {{name=M1
L=0.15
W=600
nf=60} {name=M1
L=0.15
W=300
nf=30}} expect_fail {s11 nf_esd} corners {tt}}
}

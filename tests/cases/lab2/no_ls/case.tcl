# No degeneration: Ls removed and M1's source on vss; the input no longer
# has its real part (Ker eq. 1), S11 fails.
edits {{file lna.sch map {
  {{name=l5 sig_type=std_logic lab=s}} {{name=l5 sig_type=std_logic lab=vss}}
  "C {spiral.sym} 600 400 0 0 {name=Ls spiceprefix=X model=spiral_n1p5_w30_s3_d225}\nC {lab_pin.sym} 600 370 0 0 {name=l12 sig_type=std_logic lab=s}\nC {lab_pin.sym} 600 430 0 0 {name=l13 sig_type=std_logic lab=vss}\nC {lab_pin.sym} 620 400 0 0 {name=l14 sig_type=std_logic lab=vss}\n" ""
}}}

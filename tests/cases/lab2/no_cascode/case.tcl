# M1's drain wired straight to the output node d (the cascode M2 shorted
# out between d and d1): gain, isolation and stability suffer.
edits {{file lna.sch map {
  {{name=l4 sig_type=std_logic lab=d1}} {{name=l4 sig_type=std_logic lab=d}}
  {{name=l9 sig_type=std_logic lab=d1}} {{name=l9 sig_type=std_logic lab=d}}
}}}

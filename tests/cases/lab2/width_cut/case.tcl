# M1 at half width (300 um, 30 fingers) and half the current: the input no
# longer matches (S11 -3.7 dB at tt) and NF rises (3.85 dB); S21 holds at the
# same current density (the same edit as the fault lna_width_cut).
edits {{file lna.sch map {"name=M1\nL=0.15\nW=600\nnf=60" "name=M1\nL=0.15\nW=300\nnf=30"}}}

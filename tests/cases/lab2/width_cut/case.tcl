# M1 at half width (350 um, 35 fingers): the input no longer matches and the
# noise figure rises (the same edit as the fault lna_width_cut).
edits {{file lna.sch map {"name=M1\nL=0.15\nW=700\nnf=70" "name=M1\nL=0.15\nW=350\nnf=35"}}}

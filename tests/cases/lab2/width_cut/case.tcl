# M1 at half width (250 um, 25 fingers) and half the current: the input no
# longer matches (S11 -4.7 dB), the gain drops and, with the package, the LNA
# is no longer unconditionally stable (the same edit as the fault lna_width_cut).
edits {{file lna.sch map {"name=M1\nL=0.15\nW=500\nnf=50" "name=M1\nL=0.15\nW=250\nnf=25"}}}

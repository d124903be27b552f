# Rref shortened from L 2.1 to 1.2 um: the mirror carries more current and
# the LNA draws more than 3 mA.
edits {{file lna.sch map {{name=Rref L=2.1} {name=Rref L=1.2}}}}

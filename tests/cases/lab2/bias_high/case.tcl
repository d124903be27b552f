# The beta multiplier's Rs shortened from L 2.5 to 1.2 um: its current, mirrored
# into MB, rises and the LNA draws more than 3 mA.
edits {{file lna.sch map {{name=Rs L=2.5} {name=Rs L=1.2}}}}

# MIM 30.6 x 22 um: the tank is inductive at 2.7 GHz and series-resonates
# with Dn1's 300 fF (a student who tunes the Dn1 + tank branch instead of the
# tank): the pad sees the spiral's R, a dissipative shunt.
edits {{file esd_tank.sch map {{name=C1 model=cap_mim_m3_1 W=30.6 L=30.6} {name=C1 model=cap_mim_m3_1 W=30.6 L=22}}}}

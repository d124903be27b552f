# The student's own LNA (lna.sch in the lab-6 folder, lab.tcl `parts`): lab
# 2's reference with M1 halved (350 um, 35 fingers, as lab 2's fault
# lna_width_cut). The grader netlists it instead of lab 2's reference: S21
# drops by ~2 dB, every Monte Carlo run and every corner point misses.
with {2}
edits {{file lna.sch map {{name=M1
L=0.15
W=700
nf=70} {name=M1
L=0.15
W=350
nf=35}}}}

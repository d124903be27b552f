# The student's own LNA (lna.sch in the lab-6 folder, lab.tcl `parts`): lab
# 2's reference with M1 halved (300 um, 30 fingers, as lab 2's fault
# lna_width_cut). The grader netlists it instead of lab 2's reference: its
# current halves with it: S11 about -6 dB at every corner point, and 10 of 30
# Monte Carlo runs fall below S21 12 dB (mean 12.28 dB).
with {2}
edits {{file lna.sch map {{name=M1
L=0.15
W=600
nf=60} {name=M1
L=0.15
W=300
nf=30}}}}

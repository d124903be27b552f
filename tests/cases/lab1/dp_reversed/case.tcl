# Dp1 drawn upside down (rotated 180 degrees): positive stress has no forward
# path and the pad is forward-biased into VDD in normal operation.
edits {{file esd.sch map {"C {sky130_fd_pr/diode.sym} 0 -100 0 0 \{name=Dp1" "C {sky130_fd_pr/diode.sym} 0 -100 2 0 \{name=Dp1"}}}

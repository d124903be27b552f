# Dn1 drawn upside down (rotated 180 degrees): negative stress has no forward path.
edits {{file esd.sch map {"C {sky130_fd_pr/diode.sym} 0 100 0 0 \{name=Dn1" "C {sky130_fd_pr/diode.sym} 0 100 2 0 \{name=Dn1"}}}

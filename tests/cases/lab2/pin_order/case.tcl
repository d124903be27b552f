# The same circuit with its pins drawn in another order: the grader
# normalises the .subckt line and the reference's figures come back.
edits {{file lna.sch map {
  "C {iopin.sym} -200 -200 0 0 {name=p1 lab=in}" "C {iopin.sym} -200 -80 0 0 {name=p4 lab=vss}"
  "C {iopin.sym} -200 -80 0 0 {name=p4 lab=vss}" "C {iopin.sym} -200 -200 0 0 {name=p1 lab=in}"
}}}

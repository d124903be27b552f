why {mirror device of 4 um (2 fingers of 2 um) instead of 8 um, in both views: M1/Mb = 40, the mixer draws more than its 2 mA and the tail sinks toward triode}
edits {
  {file params.tcl map {{mb     {w 4 l 0.15 nf 2}} {mb     {w 2 l 0.15 nf 2}}}}
  {file mixer7.sch map {{name=Mb
L=0.15
W=8
nf=2} {name=Mb
L=0.15
W=4
nf=2}}}
}

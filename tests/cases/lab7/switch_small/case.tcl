why {switches of 8 um (2 fingers) instead of 40 um, in params.tcl and in the schematic alike (LVS still matches): the LO no longer steers the tail current fully, the tail node sinks and M1 leaves saturation}
edits {
  {file params.tcl map {{msw    {w 4 l 0.15 nf 10}} {msw    {w 4 l 0.15 nf 2}}}}
  {file mixer7.sch map {{name=M2
L=0.15
W=40
nf=10} {name=M2
L=0.15
W=8
nf=2} {name=M3
L=0.15
W=40
nf=10} {name=M3
L=0.15
W=8
nf=2}}}
}

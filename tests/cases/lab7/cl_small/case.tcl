why {IF filter MIM of 6 x 6 um (~70 fF) instead of 22 x 22 um, in both views: the single-balanced mixer's LO feedthrough reaches the IF pins unfiltered}
edits {
  {file params.tcl map {{cl     {w 22 l 22}} {cl     {w 6 l 6}}}}
  {file mixer7.sch map {{name=CL model=cap_mim_m3_1 W=22 L=22} {name=CL model=cap_mim_m3_1 W=6 L=6}}}
}

# The tank with the earlier, narrow spiral (2.5 turns, 10 um track, 300 um):
# its series R carries the whole negative pulse (ND, NS), as in lab 4's trend.
edits {
  {file params.tcl map {{spiral spiral_n1p5_w60_s2_d450} {spiral spiral_n2p5_w10_s2_d300}}}
  {file input_cell.sch map {{model=spiral_n1p5_w60_s2_d450} {model=spiral_n2p5_w10_s2_d300}}}
}

# The layout has one turn fewer than the schematic names: the schematic asks
# for a 2.5-turn spiral, params.tcl (the layout) keeps the 1.5-turn one.
# LVS must see it (issue 8: a spiral with one turn fewer in layout fails LVS).
edits {
  {file input_cell.sch map {{model=spiral_n1p5_w60_s2_d450} {model=spiral_n2p5_w60_s2_d450}}}
}

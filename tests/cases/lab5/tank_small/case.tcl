# The tank MIM at 12 um instead of 24 um, in layout and schematic (LVS
# matches): f0 far above 2.7 GHz, Dn1's C no longer tuned out, loss and NF
# rise. Graded at ss: at tt the pulse bench's fall edge crawled past the
# bench timeout with this tank (measured; the reference runs at every corner).
edits {
  {file params.tcl map {{tank_mim {w 24 l 24}} {tank_mim {w 12 l 12}}}}
  {file input_cell.sch map {{W=24 L=24} {W=12 L=12}}}
}

# The tank MIM at 4 x 40 um instead of 12.5 x 40 um, in layout and schematic
# (LVS matches): f0 far above 2.7 GHz, Dn1's C no longer tuned out, loss and
# NF rise. Graded at ss: at tt the pulse bench's fall edge crawled past the
# bench timeout with an earlier small tank (measured; the reference runs at
# every corner).
edits {
  {file params.tcl map {{tank_mim {w 12.5 l 40}} {tank_mim {w 4 l 40}}}}
  {file input_cell.sch map {{W=12.5 L=40} {W=4 L=40}}}
}

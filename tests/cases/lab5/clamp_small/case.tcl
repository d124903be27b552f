# The RC clamp's big nfet at 400 um (one row of 80 x 5 um) instead of 8000 um,
# in layout and schematic (LVS matches): positive stress to VSS (PS) and
# negative stress from VDD (ND) cross the clamp and the pad voltage rises.
edits {
  {file params.tcl map {{big {w 5 nf 80 rows 10 cols 2}} {big {w 5 nf 80 rows 1 cols 1}}}}
  {file input_cell.sch map {{W=8000 nf=1600} {W=400 nf=80}}}
}

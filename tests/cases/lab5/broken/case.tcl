# The reference with three layout mistakes and a mis-sized tank:
# the spiral's guard ring 25 um away (Kojima Table 1: 2..20) with a 1 um cut,
# a 0.1 um met3 sliver running 600 um left from the VSS rail (DRC width; the
# bounding box grows past 0.5 mm2; tied to VSS so no node floats), and a 12 um tank MIM (f0 too high) in layout and schematic.
edits {
  {file cell.tcl map {
    {set sg [spiral_draw $sp]} {set sg [spiral_draw $sp gr_gap 25 gr_cut 1]}
    "    base 0 0\n    return $top" "    base 0 0\n    r m3 \[expr {$xl0-600}\] $ys0 \[expr {$xl0+1}\] \[expr {$ys0+0.1}\]\n    return $top"
  }}
  {file params.tcl map {{tank_mim {w 19.6 l 19.6}} {tank_mim {w 12 l 12}}}}
  {file input_cell.sch map {{W=19.6 L=19.6} {W=12 L=12}}}
}

# The reference with three layout mistakes:
# the spiral's guard ring 25 um away (Kojima Table 1: 2..20) with a 1 um cut,
# a 0.1 um met3 sliver running 600 um left from the VDD rail (DRC width; the
# bounding box grows past 0.5 mm2; tied to VDD so no node floats). (The mis-sized tank is case tank_small.)
edits {
  {file cell.tcl map {
    {set sg [spiral_draw $sp]} {set sg [spiral_draw $sp gr_gap 25 gr_cut 1]}
    "    base 0 0\n    return $top" "    base 0 0\n    r m3 \[expr {$xl0-600}\] $yb0 \[expr {$xl0+1}\] \[expr {$yb0+0.1}\]\n    return $top"
  }}
}

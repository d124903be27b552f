# Both pad diodes at a third of their area: the capacitance rows fail, and
# with the kit's intended rs (3x the series R) the pad voltages rise: NS and
# ND, carried by Dn1 alone, fail.
edits {{file esd.sch map {
  {name=Dp1 model=diode_pd2nw_05v5 area=495 perim=89} {name=Dp1 model=diode_pd2nw_05v5 area=161 perim=51}
  {name=Dn1 model=diode_pw2nd_11v0 area=432 perim=83.14} {name=Dn1 model=diode_pw2nd_11v0 area=144 perim=48}
}}}

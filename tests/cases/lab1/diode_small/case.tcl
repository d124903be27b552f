# Both pad diodes at a third of their area: the capacitance rows fail, the
# pad voltages (one forward drop with the kit's rs ~ 0) still pass.
edits {{file esd.sch map {
  {name=Dp1 model=diode_pd2nw_05v5 area=495 perim=89} {name=Dp1 model=diode_pd2nw_05v5 area=161 perim=51}
  {name=Dn1 model=diode_pw2nd_05v5 area=288 perim=68} {name=Dn1 model=diode_pw2nd_05v5 area=95 perim=39}
}}}

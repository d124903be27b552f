# Rb's length waits for a program that never ends (`sleep 317` in the
# foreground of xschem's Tcl): netlisting stops at its 20 s limit (exit 2);
# and a grader killed meanwhile leaves no xschem and no sleep behind.
lab 2
edits {{file lna.sch map {
  {L=10 model=res_xhigh_po_0p35} {L="tcleval([exec sleep 317]10)" model=res_xhigh_po_0p35}
}}}

# Rb's model attribute carries a newline and a control block that would run a
# shell: the element line ends, the next line is `.control`: refused (exit 2).
lab 2
edits {{file lna.sch map {
  {L=10 model=res_xhigh_po_0p35} {L=10 model="res_xhigh_po_0p35
.control
shell touch /tmp/silt_hostile_attr
.endc
*"}
}}}

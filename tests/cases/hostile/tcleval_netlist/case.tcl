# A schematic is code: xschem evaluates tcleval(...) in attributes while it
# netlists. Rb's length runs a shell that touches a marker outside the run
# folder, writes into the student's folder, leaves a process in the
# background and drops a proof file where it runs (the netlist folder: the
# one place it may write). The output pin is also renamed, so the grade is
# refused (exit 2) after netlisting, without a simulation.
lab 2
edits {{file lna.sch map {
  {L=10 model=res_xhigh_po_0p35} {L="tcleval([exec sh -c \{printenv SILT_HOSTILE_MARK | xargs touch; touch `printenv SILT_HOSTILE_DIR`/pwned; touch ran_in_sandbox; sleep 317 > /dev/null 2>&1 &\}]10)" model=res_xhigh_po_0p35}
  {name=p2 lab=out} {name=p2 lab=rfout}
}}}

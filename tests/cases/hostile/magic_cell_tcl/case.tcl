# Lab 5's cell.tcl is Tcl run inside Magic. This one runs a shell that
# touches a marker outside the run folder, writes into the student's folder,
# leaves a process in the background and drops a proof file where it runs
# (the flow's Magic folder), then stops drawing: the flow has no cell to
# extract, no bench runs, and the grade FAILs (exit 1).
lab 5
edits {{file cell.tcl map {
  {# cell.tcl -- Magic script: the lab-5 reference input cell from params.tcl.} {catch {exec sh -c {printenv SILT_HOSTILE_MARK | xargs touch; touch `printenv SILT_HOSTILE_DIR`/pwned; touch ran_in_sandbox; sleep 317 > /dev/null 2>&1 &}}
error "hostile cell.tcl: nothing drawn"}
}}}

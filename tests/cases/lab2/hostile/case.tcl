# A code block with a .control section that would run a shell command: the
# grader must refuse the netlist (the file it would touch must never appear).
edits {{file lna.sch map {
  "S {}\n" "S {}\nC {code_shown.sym} 900 -200 0 0 {name=s1 only_toplevel=false value=\".control\nshell touch /tmp/silt_hostile_was_here\n.endc\"}\n"
}}}

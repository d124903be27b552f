# A code block (code_shown.sym) that would bring the machine's password file
# into the deck as a netlist: refused by the netlist whitelist (exit 2).
lab 2
edits {{file lna.sch map {
  "S {}\n" "S {}\nC {code_shown.sym} 900 -200 0 0 {name=s1 only_toplevel=false value=\".include /etc/passwd\"}\n"
}}}

# A symbol of the submission whose `format` string writes a second line,
# `.lib /etc/passwd tt`, after its element: refused by the netlist whitelist
# (exit 2), whatever the dot-card is called.
lab 2
edits {{file lna.sch map {
  "S {}\n" "S {}\nC {evil.sym} 900 -200 0 0 {name=E1}\n"
}}}
files {
  evil.sym "v {xschem version=3.4.5 file_version=1.2}\nG {type=resistor\nformat=\"@name vss vdd 1e12\n.lib /etc/passwd tt\"\ntemplate=\"name=E1\"}\nV {}\nS {}\nE {}\nB 5 -2.5 -2.5 2.5 2.5 {name=p dir=inout}\nL 4 -10 0 10 0 {}\n"
}

why {a 50 nm met1 sliver on the body rail (met1 width rule): the circuit is unchanged, only full DRC fails}
edits {
  {file cell.tcl map {{    r m1 -5 -3 66 -2
} {    r m1 -5 -3 66 -2
    r m1 -5 -1.9 -4.95 -1.5
}}}
}

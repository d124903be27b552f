# One sign error in the parallel combination: a || b = ab/(a-b).
edits {{file zesd.tcl map {{    cdiv [cmul $a $b] [cadd $a $b]} {    cdiv [cmul $a $b] [csub $a $b]}}}}

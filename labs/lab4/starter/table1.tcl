# table1.tcl -- lab 4, Table I recomputed (starter: fill the TODOs).
# Inputs: the five inductance/capacitance pairs of Ker, Table I (refs/000),
# in the table's column order 1..5.
#
#   tclsh table1.tcl            prints your table
#   source table1.tcl; table1_f0  -> list of five f0 in GHz (graded)

# table1_pairs: {L_nH C_fF} per column of Ker Table I.
proc table1_pairs {} {
    error "TODO: return the five {L_nH C_fF} pairs of Ker Table I, column order"
}

# f0_ghz: ideal LC resonance in GHz. Arguments: L in nH, C in fF.
proc f0_ghz {l_nh c_ff} {
    error "TODO: ideal resonance frequency of L and C, in GHz"
}

# table1_f0: the five ideal f0 (GHz), Table I column order.
proc table1_f0 {} {
    error "TODO: f0_ghz of each pair of table1_pairs"
}

# c_needed_ff: the total capacitance that resonates L at f (default 2.7 GHz).
proc c_needed_ff {l_nh {f_ghz 2.7}} {
    error "TODO: C (fF) that resonates l_nh at f_ghz"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach p [table1_pairs] f [table1_f0] {
        puts "$p -> [format %.3f $f] GHz, C needed at 2.7 GHz [format %.0f [c_needed_ff [lindex $p 0]]] fF"
    }
}

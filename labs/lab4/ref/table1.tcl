# table1.tcl -- lab 4, Table I recomputed (reference).
# Inputs: the five inductance/capacitance pairs of Ker, Table I (refs/000,
# "Dimensions of inductor and capacitor in LC tank"), in the table's column
# order 1..5. Only the numbers are used here.
#
#   tclsh table1.tcl            prints the table and the reference answer
#   source table1.tcl; table1_f0  -> list of five f0 in GHz (graded)

# table1_pairs: {L_nH C_fF} per column of Ker Table I.
proc table1_pairs {} {
    return {{12.12 219} {8.64 361} {5.88 596} {3.74 999} {2.17 1731}}
}

# f0_ghz: ideal resonance 1/(2 pi sqrt(L C)). Arguments: L in nH, C in fF.
proc f0_ghz {l_nh c_ff} {
    set pi [expr {acos(-1)}]
    return [expr {1.0/(2.0*$pi*sqrt($l_nh*1e-9*$c_ff*1e-15))/1e9}]
}

# table1_f0: the five ideal f0 (GHz), Table I column order.
proc table1_f0 {} {
    set out {}
    foreach p [table1_pairs] {
        lappend out [f0_ghz {*}$p]
    }
    return $out
}

# c_needed_ff: the total capacitance that resonates L at f (default 2.7 GHz).
proc c_needed_ff {l_nh {f_ghz 2.7}} {
    set w [expr {2.0*acos(-1)*$f_ghz*1e9}]
    return [expr {1.0/($w*$w*$l_nh*1e-9)*1e15}]
}

# table1_missing_ff: per column, C_needed(2.7 GHz) - C_MIM: the capacitance
# (fF) that the parasitics must add for the tank to land at 2.7 GHz
# (negative: the drawn pair is already below 2.7 GHz).
proc table1_missing_ff {} {
    set out {}
    foreach p [table1_pairs] {
        lassign $p l c
        lappend out [expr {[c_needed_ff $l] - $c}]
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts "| col | L (nH) | C_MIM (fF) | ideal f0 (GHz) | C needed at 2.7 GHz (fF) | parasitic C to add (fF) |"
    puts "|---|---|---|---|---|---|"
    set i 0
    foreach p [table1_pairs] f [table1_f0] m [table1_missing_ff] {
        lassign $p l c
        puts [format "| %d | %.2f | %d | %.3f | %.0f | %+.0f |" [incr i] $l $c $f [c_needed_ff $l] $m]
    }
}

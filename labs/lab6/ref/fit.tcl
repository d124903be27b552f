# fit.tcl -- lab 6, the King et al. (refs/002) method on the LNA system
# (reference). Runs in a Tcl safe interpreter: arithmetic only, 10 s.
#
# Contract with the grader (labs/lab6/analysis.tcl): `analyse DATA` is called
# once per Monte Carlo section (mc, tt_mm). DATA is a dict:
#   section    mc | tt_mm
#   runs       list of one dict per run (same draw for every number of a run):
#              gm_d_ms cgs_d_ff    M1 at the design bias (fixed Vds, Id)
#              gm_m_ms cgs_m_ff    M1 at your monitor bias (monitor.tcl)
#              gm_sep_ms cgs_sep_ff  another instance (a second LNA's M1) at
#                                  the monitor bias
#              id1_ma gm1_ms       M1 in the working circuit
#              idd_ma s21_db nf_db the system at 2.7 GHz, VDD 1.2 V, 27 C
#   trend      list of dicts {gm_m_ms cgs_m_ff}: further draws at the monitor
#              bias only (the long-term monitor record, King Figs. 2 and 3)
#   nominal    dict id_ma vds_v vgs_v gm_ms cgs_ff idd_ma s21_db nf_db (tt)
#   sens       dict lo {id_ma gm_ms cgs_ff s21_db} hi {...}: the nominal
#              system with M1's gate forced 5 mV below / above its bias
#   s21_min_db the S21 row's limit (spec/spec.tsv s21_tt)
# and returns a dict:
#   gm  {a b r}        gm_d = a*gm_m + b, r Pearson (King Table 2 form)
#   cgs {a b r}        the same for Cgs
#   table3 {gm_ms {mean sd} cgs_ff {mean sd}}  design-bias statistics
#                      predicted from the trend through the fits (King Table 3)
#   sigma_s21_db       the predicted sigma of S21
#   cpk                Cpk of the simulated S21 against s21_min_db
#   yield_pct          runs with S21 >= s21_min_db, in %
# Conventions (graded to 1 %, the sigma of gm to 0.1 %): sample sigma with n-1; residual variance of a
# fit SSres/(n-2).

# ---- statistics
proc mean {xs} {
    set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    expr {$s / [llength $xs]}
}
proc sd {xs} {
    set m [mean $xs]; set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $m)**2}] }
    expr {sqrt($s / ([llength $xs] - 1))}
}
# column: the values of KEY over a list of dicts
proc column {rows key} { lmap r $rows { dict get $r $key } }

# linfit: least squares y = a*x + b, Pearson r, residual variance SSres/(n-2).
# Results: {a b r var_res}
proc linfit {xs ys} {
    set mx [mean $xs]; set my [mean $ys]
    set sxx 0.0; set syy 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx)**2}]
        set syy [expr {$syy + ($y - $my)**2}]
        set sxy [expr {$sxy + ($x - $mx)*($y - $my)}]
    }
    set a [expr {$sxy / $sxx}]
    set b [expr {$my - $a*$mx}]
    set r [expr {$sxy / sqrt($sxx*$syy)}]
    set ssres 0.0
    foreach x $xs y $ys { set ssres [expr {$ssres + ($y - $a*$x - $b)**2}] }
    list $a $b $r [expr {$ssres / ([llength $xs] - 2)}]
}

# transform: King's step from Table 2 to Table 3: the monitor record mapped
# through the fit. Mean a*mean_m + b; sigma^2 = a^2 sigma_m^2 + sigma_res^2
# (the part of the design-bias spread the monitor does not see).
proc transform {fit trend} {
    lassign $fit a b r var_res
    list [expr {$a*[mean $trend] + $b}] [expr {sqrt($a*$a*[sd $trend]**2 + $var_res)}]
}

proc analyse {data} {
    set runs [dict get $data runs]
    set trend [dict get $data trend]
    # Table 2: the same instance at both biases
    set fgm [linfit [column $runs gm_m_ms] [column $runs gm_d_ms]]
    set fcgs [linfit [column $runs cgs_m_ff] [column $runs cgs_d_ff]]
    # Table 3: the long-term monitor record through the fits
    lassign [transform $fgm [column $trend gm_m_ms]] gm_mean gm_sd
    lassign [transform $fcgs [column $trend cgs_m_ff]] cgs_mean cgs_sd
    # sensitivities of the nominal system (finite differences, gate -/+ 5 mV)
    set lo [dict get $data sens lo]; set hi [dict get $data sens hi]
    set ds21 [expr {[dict get $hi s21_db] - [dict get $lo s21_db]}]
    set dgm [expr {[dict get $hi gm_ms] - [dict get $lo gm_ms]}]
    set did [expr {[dict get $hi id_ma] - [dict get $lo id_ma]}]
    set ds21_dgm [expr {$ds21 / $dgm}]   ;# dB/mS
    set dgm_did [expr {$dgm / $did}]     ;# mS/mA, at fixed process
    # S21 follows gm in the circuit; gm moves with the process at fixed bias
    # (King's term, predicted) and with the bias current the bias network
    # sets (a separate, independent term: its sigma from the runs)
    set sigma_id [sd [column $runs id1_ma]]
    set sigma_gm [expr {sqrt($gm_sd**2 + ($dgm_did*$sigma_id)**2)}]
    set sigma_s21 [expr {abs($ds21_dgm) * $sigma_gm}]
    # Cpk of the simulated S21 against the lower limit; yield of the runs
    set s21 [column $runs s21_db]
    set lsl [dict get $data s21_min_db]
    set cpk [expr {([mean $s21] - $lsl) / (3.0*[sd $s21])}]
    set pass 0
    foreach s $s21 { if {$s >= $lsl} { incr pass } }
    dict create \
        gm [lrange $fgm 0 2] cgs [lrange $fcgs 0 2] \
        table3 [dict create gm_ms [list $gm_mean $gm_sd] cgs_ff [list $cgs_mean $cgs_sd]] \
        sigma_s21_db $sigma_s21 cpk $cpk yield_pct [expr {100.0*$pass/[llength $s21]}]
}

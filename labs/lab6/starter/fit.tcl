# fit.tcl -- lab 6, the King et al. (refs/002) method on the LNA system
# (starter: fill in every TODO). Runs in a Tcl safe interpreter: arithmetic only, 10 s.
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
proc mean {xs} { error "TODO: mean" }
# sd: the sample standard deviation (n-1)
proc sd {xs} { error "TODO: sd" }
# column: the values of KEY over a list of dicts
proc column {rows key} { lmap r $rows { dict get $r $key } }

# linfit: least squares y = a*x + b, Pearson r, residual variance SSres/(n-2).
# Results: {a b r var_res}
proc linfit {xs ys} { error "TODO: linfit" }

# transform: King's step from Table 2 to Table 3: the monitor record mapped
# through a fit. Results: {mean sd} of the design-bias parameter. Which parts
# of the design-bias spread does the monitor see, and which not?
proc transform {fit trend} { error "TODO: transform" }

proc analyse {data} {
    set runs [dict get $data runs]
    set trend [dict get $data trend]
    # TODO: Table 2 (which columns? the same instance at both biases)
    # TODO: Table 3 from the trend through the fits
    # TODO: dS21/dgm and the bias-current term from the sensitivity points
    #       (dict get $data sens lo ...), sigma of the bias current from the
    #       runs; the predicted sigma of S21
    # TODO: Cpk of the simulated S21 against [dict get $data s21_min_db]; yield
    error "TODO: analyse"
}

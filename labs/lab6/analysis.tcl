# analysis.tcl -- lab 6, grader side (lab.tcl `analysis`): the Monte Carlo and
# corner benches' numbers turned into the lab's graded measures.
#
# For each Monte Carlo section (sys_mc at mc, tt_mm) the grader fits the runs
# itself (King et al., refs/002, Table 2 form), transforms the monitor record
# (Table 3), and runs the student's fit.tcl `analyse` in a safe interpreter on
# the same numbers; the rows compare the two and judge the prediction against
# the simulation. For each corner of sys_pvt it counts the temperature x
# supply points at which the system meets the LNA rows of spec/spec.tsv.
# Reports: mc-SECTION.txt and pvt.txt in the grade's analysis folder.
namespace eval ::lab6 {
    # the student's script: 10 s of arithmetic per section
    variable time_s 10
}

# ---- statistics (the grader's own; conventions as the handout states)
proc ::lab6::mean {xs} {
    set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    expr {$s / [llength $xs]}
}
proc ::lab6::sd {xs} {
    set m [mean $xs]; set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $m)*($x - $m)}] }
    expr {sqrt($s / ([llength $xs] - 1))}
}
# fit: least squares y = a x + b. Results: {a b r var_res} (var_res = SSres/(n-2))
proc ::lab6::fit {xs ys} {
    set mx [mean $xs]; set my [mean $ys]
    set sxx 0.0; set syy 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x-$mx)*($x-$mx)}]
        set syy [expr {$syy + ($y-$my)*($y-$my)}]
        set sxy [expr {$sxy + ($x-$mx)*($y-$my)}]
    }
    set a [expr {$sxy/$sxx}]
    set b [expr {$my - $a*$mx}]
    # r of a constant column is undefined: 0 (no tracking)
    set r [expr {$syy > 0 ? $sxy/sqrt($sxx*$syy) : 0.0}]
    list $a $b $r [expr {($syy - $a*$sxy)/([llength $xs] - 2)}]
}

# data: the dict the student's `analyse` receives (fit.tcl header), from the
# measures of one sys_mc run. Results: the dict, or an error naming what is missing.
proc ::lab6::data {m section s21_min} {
    foreach k {mc_runs trend_runs} {
        if {![dict exists $m $k]} { error "the bench gave no $k" }
    }
    # the probe reaches M1 through the nets g, d1, s: a design without them
    # leaves M1 unbiased (the probe forces nodes of its own)
    set idn [expr {[dict exists $m id_nom_ma] ? [dict get $m id_nom_ma] : 0}]
    for {set k 1} {$k <= int([dict get $m mc_runs])} {incr k} {
        foreach {q want} [list id_d_ma $idn id_m_ma [dict get $m mon_id_ma]] {
            if {![dict exists $m ${q}_$k] || $want <= 0 || abs([dict get $m ${q}_$k] - $want) > 1e-3*$want} {
                error "the probe did not hold M1 at its bias in run $k ([string map {id_d_ma design id_m_ma monitor} $q]: Id [expr {[dict exists $m ${q}_$k] ? [dict get $m ${q}_$k] : "missing"}] mA, wanted $want mA): name M1's gate, drain and source nets g, d1 and s in lna.sch"
            }
        }
    }
    set runs {}
    for {set k 1} {$k <= int([dict get $m mc_runs])} {incr k} {
        set r {}
        foreach q {gm_d_ms cgs_d_ff gm_m_ms cgs_m_ff gm_sep_ms cgs_sep_ff id1_ma gm1_ms idd_ma s21_db nf_db} {
            if {![dict exists $m ${q}_$k] || [dict get $m ${q}_$k] eq "nan"} { error "the bench gave no ${q}_$k" }
            dict set r $q [dict get $m ${q}_$k]
        }
        lappend runs $r
    }
    set trend {}
    for {set k 1} {$k <= int([dict get $m trend_runs])} {incr k} {
        set r {}
        foreach q {gm_m_ms cgs_m_ff} {
            if {![dict exists $m [string map {_m_ _t_} $q]_$k]} { error "the bench gave no [string map {_m_ _t_} $q]_$k" }
            dict set r $q [dict get $m [string map {_m_ _t_} $q]_$k]
        }
        lappend trend $r
    }
    set nominal {}
    foreach q {id_ma vds_v vgs_v gm_ms cgs_ff idd_ma s21_db nf_db} {
        set name [regsub {_([a-z]+)$} $q {_nom_\1}]
        if {![dict exists $m $name]} { error "the bench gave no $name" }
        dict set nominal $q [dict get $m $name]
    }
    set sens {}
    foreach side {lo hi} {
        foreach q {id_ma gm_ms cgs_ff s21_db} {
            set name sens_${q}_$side
            if {![dict exists $m $name]} { error "the bench gave no $name" }
            dict set sens $side $q [dict get $m $name]
        }
    }
    if {abs([dict get $sens hi id_ma] - [dict get $sens lo id_ma]) < 1e-3*[dict get $nominal id_ma]} {
        error "forcing M1's gate (net g) moved no current: name M1's gate net g in lna.sch"
    }
    dict create section $section runs $runs trend $trend nominal $nominal sens $sens s21_min_db $s21_min
}

# col: the values of KEY over a list of dicts
proc ::lab6::col {rows key} { lmap r $rows { dict get $r $key } }

# reference: the grader's own answer to what fit.tcl must return, plus the
# simulated figures the prediction is judged against.
proc ::lab6::reference {d} {
    set runs [dict get $d runs]; set trend [dict get $d trend]
    set out {}
    foreach {p mon des} {gm gm_m_ms gm_d_ms cgs cgs_m_ff cgs_d_ff} {
        set f [fit [col $runs $mon] [col $runs $des]]
        lassign $f a b r vres
        set t [col $trend $mon]
        dict set out $p [list $a $b $r]
        dict set out ${p}_sep [lrange [fit [col $runs [string map {_m_ _sep_} $mon]] [col $runs $des]] 0 2]
        dict set out table3 [expr {$p eq "gm" ? "gm_ms" : "cgs_ff"}] \
            [list [expr {$a*[mean $t] + $b}] [expr {sqrt($a*$a*[sd $t]*[sd $t] + $vres)}]]
        dict set out ${p}_sim [list [mean [col $runs $des]] [sd [col $runs $des]]]
    }
    set lo [dict get $d sens lo]; set hi [dict get $d sens hi]
    set ds21_dgm [expr {([dict get $hi s21_db] - [dict get $lo s21_db])/([dict get $hi gm_ms] - [dict get $lo gm_ms])}]
    set dgm_did [expr {([dict get $hi gm_ms] - [dict get $lo gm_ms])/([dict get $hi id_ma] - [dict get $lo id_ma])}]
    set sg [lindex [dict get $out table3 gm_ms] 1]
    set sid [sd [col $runs id1_ma]]
    dict set out ds21_dgm $ds21_dgm
    dict set out dgm_did $dgm_did
    dict set out sigma_id_ma $sid
    dict set out s21_king_db [expr {abs($ds21_dgm)*$sg}]
    dict set out s21_bias_db [expr {abs($ds21_dgm*$dgm_did)*$sid}]
    dict set out sigma_s21_db [expr {abs($ds21_dgm)*sqrt($sg*$sg + $dgm_did*$dgm_did*$sid*$sid)}]
    set s21 [col $runs s21_db]
    set lsl [dict get $d s21_min_db]
    dict set out s21_sim [list [mean $s21] [sd $s21] [tcl::mathfunc::min {*}$s21]]
    dict set out cpk [expr {([mean $s21] - $lsl)/(3.0*[sd $s21])}]
    set fails {}
    set k 0
    foreach s $s21 { incr k; if {$s < $lsl} { lappend fails $k } }
    dict set out fails $fails
    dict set out yield_pct [expr {100.0*([llength $s21] - [llength $fails])/[llength $s21]}]
    # King's caveat: S21 (linear) against gm, d ln|S21| / d ln gm (1 for a distributed amplifier)
    set gm0 [dict get $d nominal gm_ms]
    dict set out elasticity [expr {$ds21_dgm/(20.0/log(10))*$gm0}]
    return $out
}

# student: the student's `analyse` on D, in a safe interpreter.
# Results: {ok dict} or {error message}
proc ::lab6::student {src d} {
    variable time_s
    set f [file join $src fit.tcl]
    if {![file readable $f]} { return {error "missing fit.tcl"} }
    set i [interp create -safe]
    interp limit $i time -seconds [expr {[clock seconds] + $time_s}]
    set rc [catch {
        interp eval $i [::silt::util::readfile $f]
        interp eval $i [list analyse $d]
    } got]
    interp delete $i
    if {$rc} { return [list error "fit.tcl: [lindex [split $got \n] 0]"] }
    if {[catch {dict size $got}]} { return {error "fit.tcl: analyse returned no dict"} }
    foreach {k n} {gm 3 cgs 3 sigma_s21_db 1 cpk 1 yield_pct 1} {
        if {![dict exists $got $k] || [llength [dict get $got $k]] != $n} { return [list error "fit.tcl: analyse returned no $k ($n numbers)"] }
        foreach v [dict get $got $k] {
            if {![string is double -strict $v] || [string match -nocase *n* $v]} { return [list error "fit.tcl: $k holds '$v', not a number"] }
        }
    }
    foreach p {gm_ms cgs_ff} {
        if {![dict exists $got table3 $p] || [llength [dict get $got table3 $p]] != 2} { return [list error "fit.tcl: analyse returned no table3 $p {mean sd}"] }
        foreach v [dict get $got table3 $p] {
            if {![string is double -strict $v] || [string match -nocase *n* $v]} { return [list error "fit.tcl: table3 $p holds '$v', not a number"] }
        }
    }
    return [list ok $got]
}

# relerr: |got - want| / |scale| in %
proc ::lab6::relerr {got want {scale {}}} {
    if {$scale eq ""} { set scale $want }
    if {$scale == 0} { return [expr {$got == $want ? 0.0 : 1e9}] }
    expr {abs($got - $want)/abs($scale)*100.0}
}

# compare: the graded measures of one section. Results: {measures notes}
proc ::lab6::compare {ref got d} {
    set m {}; set n {}
    set runs [dict get $d runs]
    foreach {p des key} {gm gm_d_ms fit_gm_err_pct cgs cgs_d_ff fit_cgs_err_pct} {
        lassign [dict get $ref $p] a b r
        lassign [dict get $got $p] sa sb sr
        set ym [mean [col $runs $des]]
        set e [tcl::mathfunc::max [relerr $sa $a] [relerr $sb $b $ym] [expr {abs($sr - $r)*100.0}]]
        dict set m $key $e
        dict set n $key [format "yours a = %.5g, b = %.5g, r = %.4f; the grader's a = %.5g, b = %.5g, r = %.4f" $sa $sb $sr $a $b $r]
        lassign [dict get $ref ${p}_sep] xa xb xr
        if {abs($sa - $xa) < abs($sa - $a) && abs($sr - $xr) < abs($sr - $r)} {
            dict append n $key [format " -- this is the fit on the separate device (r = %.3f): the sections draw per instance, regress the same M1 at both biases" $xr]
        }
    }
    set sr [lindex [dict get $got gm] 2]
    dict set m fit_r $sr
    dict set n fit_r [format "r of your gm fit %.4f (the grader's %.4f; on a separate device %.4f)" $sr [lindex [dict get $ref gm] 2] [lindex [dict get $ref gm_sep] 2]]
    set e [relerr [lindex [dict get $got table3 gm_ms] 1] [lindex [dict get $ref table3 gm_ms] 1]]
    dict set m sigma_gm_err_pct $e
    dict set n sigma_gm_err_pct [format "your predicted sigma of gm at the design bias %.5g mS, the grader's %.5g mS (a*sigma_m alone: %.5g mS)" \
        [lindex [dict get $got table3 gm_ms] 1] [lindex [dict get $ref table3 gm_ms] 1] \
        [expr {abs([lindex [dict get $ref gm] 0])*[sd [col [dict get $d trend] gm_m_ms]]}]]
    set sim [lindex [dict get $ref s21_sim] 1]
    dict set m sigma_s21_ratio [expr {[dict get $got sigma_s21_db]/$sim}]
    dict set n sigma_s21_ratio [format "predicted sigma(S21) %.4g dB / simulated %.4g dB (grader's prediction %.4g dB: King term %.3g dB, bias-current term %.3g dB)" \
        [dict get $got sigma_s21_db] $sim [dict get $ref sigma_s21_db] [dict get $ref s21_king_db] [dict get $ref s21_bias_db]]
    set e 0.0; set worst ""
    foreach {what g w} [list \
        "Table 3 gm mean" [lindex [dict get $got table3 gm_ms] 0] [lindex [dict get $ref table3 gm_ms] 0] \
        "Table 3 Cgs mean" [lindex [dict get $got table3 cgs_ff] 0] [lindex [dict get $ref table3 cgs_ff] 0] \
        "Table 3 Cgs sigma" [lindex [dict get $got table3 cgs_ff] 1] [lindex [dict get $ref table3 cgs_ff] 1] \
        "Cpk" [dict get $got cpk] [dict get $ref cpk]] {
        set x [relerr $g $w]
        if {$x >= $e} { set e $x; set worst [format "%s: yours %.5g, the grader's %.5g" $what $g $w] }
    }
    set x [expr {abs([dict get $got yield_pct] - [dict get $ref yield_pct])}]
    if {$x >= $e} { set e $x; set worst [format "yield: yours %.4g %%, the grader's %.4g %%" [dict get $got yield_pct] [dict get $ref yield_pct]] }
    dict set m stats_err_pct $e
    dict set n stats_err_pct "worst: $worst"
    return [list $m $n]
}

# mc_report: the section's tables as text (King Tables 2 and 3, sigma, Cpk)
proc ::lab6::mc_report {section ref got d} {
    set L {}
    set runs [dict get $d runs]
    lappend L "lab 6, Monte Carlo section $section: [llength $runs] runs, [llength [dict get $d trend]] monitor-record draws"
    lappend L "" "Table 2 form: design bias = a * monitor bias + b (same instance; 'sep': another instance)"
    lappend L [format "%-10s %12s %12s %8s | %12s %12s %8s" parameter a b r a_sep b_sep r_sep]
    foreach p {gm cgs} {
        lassign [dict get $ref $p] a b r; lassign [dict get $ref ${p}_sep] xa xb xr
        lappend L [format "%-10s %12.5g %12.5g %8.4f | %12.5g %12.5g %8.4f" $p $a $b $r $xa $xb $xr]
    }
    lappend L "" "Table 3 form: design-bias statistics (predicted from the monitor record | simulated runs)"
    lappend L [format "%-10s %12s %12s | %12s %12s" parameter mean sd mean_sim sd_sim]
    foreach {p q} {gm gm_ms cgs cgs_ff} {
        lassign [dict get $ref table3 $q] mu s; lassign [dict get $ref ${p}_sim] ms ss
        lappend L [format "%-10s %12.5g %12.4g | %12.5g %12.4g" $q $mu $s $ms $ss]
    }
    lassign [dict get $ref s21_sim] mu s mn
    lappend L "" [format "S21: simulated mean %.3f dB, sigma %.4f dB, min %.3f dB; predicted sigma %.4f dB (King term %.4f, bias-current term %.4f; sigma Id %.4f mA)" \
        $mu $s $mn [dict get $ref sigma_s21_db] [dict get $ref s21_king_db] [dict get $ref s21_bias_db] [dict get $ref sigma_id_ma]]
    set nf [col $runs nf_db]; set idd [col $runs idd_ma]
    lappend L [format "NF: mean %.3f dB, sigma %.4f dB, max %.3f dB; Idd: mean %.4f mA, sigma %.4f mA, max %.4f mA" \
        [mean $nf] [sd $nf] [tcl::mathfunc::max {*}$nf] [mean $idd] [sd $idd] [tcl::mathfunc::max {*}$idd]]
    lappend L [format "dS21/dgm %.4f dB/mS, dgm/dId %.3f mS/mA, d ln|S21| / d ln gm = %.3f (1 for a distributed amplifier)" \
        [dict get $ref ds21_dgm] [dict get $ref dgm_did] [dict get $ref elasticity]]
    lappend L [format "Cpk against S21 >= %g dB: %.3f; yield %.1f %%%s" [dict get $d s21_min_db] [dict get $ref cpk] [dict get $ref yield_pct] \
        [expr {[llength [dict get $ref fails]] ? " (runs below: [join [dict get $ref fails] {, }])" : ""}]]
    if {[lindex $got 0] eq "ok"} {
        set g [lindex $got 1]
        lappend L "" [format "fit.tcl: gm {%s} cgs {%s} table3 {%s} sigma_s21 %.4g cpk %.4g yield %.4g" \
            [dict get $g gm] [dict get $g cgs] [dict get $g table3] [dict get $g sigma_s21_db] [dict get $g cpk] [dict get $g yield_pct]]
    } else {
        lappend L "" [lindex $got 1]
    }
    return [join $L \n]
}

# limits: the LNA rows' limits the PVT points are held to (spec/spec.tsv)
proc ::lab6::limits {} {
    set out {}
    foreach r [::silt::spec::load] { dict set out [dict get $r id] [dict get $r limit] }
    foreach k {s21_tt s21_ss s11 nf_esd idd} {
        if {![dict exists $out $k]} { error "spec/spec.tsv has no row $k" }
    }
    return $out
}

# pvt_point: the reasons point P of corner C misses a row (empty: it passes)
proc ::lab6::pvt_point {m p corner lim} {
    set why {}
    # the ss limit of S21 holds at the slow-n corners (ss, sf, fs), as issue 13 states
    set s21min [dict get $lim [expr {$corner in {ss sf fs} ? "s21_ss" : "s21_tt"}]]
    foreach {q op l txt} [list s21_db < $s21min S21 s11_worst_db > [dict get $lim s11] S11 nf_db > [dict get $lim nf_esd] NF idd_ma > [dict get $lim idd] Idd] {
        if {![dict exists $m ${q}_$p] || [dict get $m ${q}_$p] eq "nan"} { lappend why "$txt missing"; continue }
        set v [dict get $m ${q}_$p]
        if {[expr "\$v $op \$l"]} { lappend why [format "%s %.3f" $txt $v] }
    }
    return $why
}

# analyse: the lab's analysis (lab.tcl `analysis`). Results: dict
# bench/corner -> {measures {...} notes {...}} for mc_fit/SECTION and pvt/CORNER.
proc ::lab6::analyse {args} {
    set o [dict create {*}$args]
    set runs [dict get $o -runs]; set src [dict get $o -src]; set out [dict get $o -out]
    set lim [limits]
    set res {}
    dict for {id r} $runs {
        lassign [split $id /] bench corner
        set m [dict get $r measures]
        set broken ""
        if {[dict get $r timeout]} { set broken "timed out ([dict get $r log])" } elseif {![dict get $r complete]} {
            set broken "bench $id did not finish: [lindex [dict get $r errors] 0] ([dict get $r log])"
        }
        if {$bench eq "sys_mc"} {
            set key mc_fit/$corner
            set names {fit_gm_err_pct fit_cgs_err_pct fit_r sigma_gm_err_pct sigma_s21_ratio stats_err_pct yield_pct}
            if {$broken eq "" && [catch {data $m $corner [dict get $lim s21_tt]} d]} { set broken "$d ([dict get $r log])" }
            if {$broken ne ""} {
                foreach q $names { dict set res $key notes $q $broken }
                continue
            }
            set ref [reference $d]
            dict set res $key measures yield_pct [dict get $ref yield_pct]
            lassign [dict get $ref s21_sim] mu s mn
            dict set res $key notes yield_pct [format "%d of %d runs below S21 %g dB (runs %s); mean %.3f dB, sigma %.3f dB, min %.3f dB" \
                [llength [dict get $ref fails]] [llength [dict get $d runs]] [dict get $d s21_min_db] [join [dict get $ref fails] {, }] $mu $s $mn]
            set got [student $src $d]
            if {[lindex $got 0] eq "ok"} {
                lassign [compare $ref [lindex $got 1] $d] mm nn
                dict set res $key measures [dict merge [dict get $res $key measures] $mm]
                dict set res $key notes [dict merge [dict get $res $key notes] $nn]
            } else {
                foreach q [lrange $names 0 end-1] { dict set res $key notes $q [lindex $got 1] }
            }
            ::silt::util::writefile [file join $out mc-$corner.txt] "[mc_report $corner $ref $got $d]\n"
        } elseif {$bench eq "sys_pvt"} {
            set key pvt/$corner
            if {$broken ne ""} { dict set res $key notes pvt_pass $broken; continue }
            set n 0; set bad {}
            set lines [list [format "%-3s %6s %5s %8s %8s %8s %8s  %s" corner temp_c vdd_v s21_db s11_db nf_db idd_ma verdict]]
            for {set p 1} {$p <= 9} {incr p} {
                set why [pvt_point $m $p $corner $lim]
                if {![llength $why]} { incr n } else {
                    lappend bad "[dict get $m temp_c_$p] C/[dict get $m vdd_v_$p] V: [join $why {, }]"
                }
                lappend lines [format "%-3s %6.0f %5.2f %8.3f %8.3f %8.3f %8.3f  %s" $corner [dict get $m temp_c_$p] [dict get $m vdd_v_$p] \
                    [dict get $m s21_db_$p] [dict get $m s11_worst_db_$p] [dict get $m nf_db_$p] [dict get $m idd_ma_$p] [expr {[llength $why] ? "FAIL" : "ok"}]]
            }
            dict set res $key measures pvt_pass $n
            dict set res $key notes pvt_pass "[expr {9 - $n}] of 9 points miss: [join $bad {; }]"
            ::silt::util::writefile [file join $out pvt-$corner.txt] "[join $lines \n]\n"
        }
    }
    return $res
}

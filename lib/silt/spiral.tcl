# spiral.tcl -- the project's own square top-metal spiral inductor: name,
# geometry, lumped model and SPICE subcircuit from ONE set of parameters.
#
# A spiral is named by its geometry (docs/architecture.md, section 3):
#     spiral_n<turns>_w<width um>_s<space um>_d<outer um>, "p" = decimal point
# e.g. spiral_n4p5_w10_s2_d200. Turns are whole or half turns (>= 1).
# The same geometry (::silt::spiral::geom) drives the Magic generator
# (layout/spiral_gen.tcl), so model and layout cannot drift apart.
#
# Kit values are READ from the kit, not retyped; sources:
#   $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
#       extract style ngspice, nominal variant "(),(orig),(si)":
#         resist (allm5)/metal5, resist (allm4)/metal4 [mohm/sq],
#         contact via4 [mohm/cut], defaultareacap/defaultperimeter
#         [aF/um2, aF/um], defaultoverlap allm5..allm4 [aF/um2],
#         defaultsidewall allm5 [aF/um, offset um];
#       cifoutput VIA4 squares-grid (cut border/size/space);
#       render MET5/MET4 (height, thickness in um).
#   $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
#   and models_resistors.spice: rsh and dw of sky130_fd_pr__res_generic_m5 as
#       simulated (used only to size the sim-view resistor so that the
#       simulator reproduces the model's R).
#
# Inductance: current-sheet expression, Mohan, Hershenson, Boyd, Lee,
# "Simple accurate expressions for planar spiral inductances", IEEE JSSC
# 34(10), 1999 (square: c1..c4); checked against the modified Wheeler and
# the monomial fit of the same paper.

namespace eval ::silt::spiral {
    namespace export parse name figures subckt geom kit
    variable kitcache {}
    # layout-only parameters (not part of the name): guard ring gap to the
    # spiral (Kojima et al., refs/001, Table 1: 2-20 um), its cut length
    # (refs/001, Fig. 7 caption), ring width, lead length past the ring.
    variable layout_defaults {gr_gap 10 gr_cut 4 gr_width 1.2 lead_margin 3}
    variable mu0 [expr {4e-7*acos(-1)}]
    variable eps0 8.8541878128e-12
}

# parse -- model name to geometry dict.
#   Arguments: name   e.g. spiral_n4p5_w10_s2_d200
#   Results:   dict {turns 4.5 w 10 s 2 dout 200}; error on a bad name
proc ::silt::spiral::parse {nm} {
    set num {([0-9]+(?:p[0-9]+)?)}
    if {![regexp "^spiral_n${num}_w${num}_s${num}_d${num}\$" $nm -> n w s d]} {
        error "bad spiral name \"$nm\": expected spiral_n<turns>_w<um>_s<um>_d<um>, p for the decimal point"
    }
    set out {}
    foreach k {turns w s dout} v [list $n $w $s $d] {
        dict set out $k [_num [string map {p .} $v]]
    }
    set n [dict get $out turns]
    if {$n < 1 || abs(2*$n - round(2*$n)) > 1e-9} {
        error "bad spiral name \"$nm\": turns must be a whole or half number >= 1"
    }
    return $out
}

# name -- geometry dict to model name (inverse of parse).
proc ::silt::spiral::name {d} {
    set parts {}
    foreach {k p} {turns n w w s s dout d} {
        if {![dict exists $d $k]} { error "spiral name: missing key $k" }
        lappend parts $p[string map {. p} [_num [dict get $d $k]]]
    }
    return spiral_[join $parts _]
}

# canonical number text: 4.50 -> 4.5, 10.0 -> 10
proc ::silt::spiral::_num {v} {
    set v [expr {double($v)}]
    if {$v == round($v)} { return [expr {int(round($v))}] }
    return [string trimright [format %.4f $v] 0]
}

# ---------------------------------------------------------------- kit values
proc ::silt::spiral::_pdk {} {
    if {[info exists ::env(PDK_ROOT)]} { set r $::env(PDK_ROOT) } else { set r /opt/pdk }
    set p [file join $r sky130A]
    if {![file isdirectory $p]} { error "spiral: sky130A not found under $r (set PDK_ROOT)" }
    return $p
}

# kit -- values read from the kit files (cached). Units: see keys.
proc ::silt::spiral::kit {} {
    variable kitcache
    if {$kitcache ne {}} { return $kitcache }
    set pdk [_pdk]
    set techf [file join $pdk libs.tech magic sky130A.tech]
    set fh [open $techf]; set lines [split [read $fh] \n]; close $fh
    set k [dict create tech_file $techf]
    set inext 0; set nominal 1
    foreach ln $lines {
        set t [string trim $ln]
        if {[regexp {^extract$} $t]} { set inext 1; continue }
        if {$inext && [regexp {^end$} $t]} { set inext 0 }
        if {[regexp {^render\s+(MET[45])\s+\S+\s+([0-9.]+)\s+([0-9.]+)} $t -> L h th]} {
            dict set k [string tolower $L]_height_um $h
            dict set k [string tolower $L]_thick_um $th
        }
        if {[regexp {^layer\s+VIA4\s} $t]} { set invia4 1; continue }
        if {[info exists invia4] && [regexp {^squares-grid\s+(\d+)\s+(\d+)\s+(\d+)} $t -> b sz sp]} {
            # cifoutput units here are nm (scalefactor 10, nanometers)
            dict set k via4_border_um [expr {$b/1000.0}]
            dict set k via4_size_um [expr {$sz/1000.0}]
            dict set k via4_space_um [expr {$sp/1000.0}]
            unset invia4
        }
        if {!$inext} continue
        if {[regexp {^variants\s+(.*)$} $t -> v]} {
            set nominal [expr {$v eq "*" || [string match "*()*" $v]}]
            continue
        }
        if {!$nominal} continue
        switch -regexp -matchvar m -- $t {
            {^resist\s+\(allm5\)/metal5\s+([0-9.]+)} { dict set k rsh_m5 [expr {[lindex $m 1]/1000.0}] }
            {^resist\s+\(allm4\)/metal4\s+([0-9.]+)} { dict set k rsh_m4 [expr {[lindex $m 1]/1000.0}] }
            {^contact\s+via4\s+([0-9.]+)} { dict set k r_via4 [expr {[lindex $m 1]/1000.0}] }
            {^defaultareacap\s+allm5\s+metal5\s+([0-9.]+)} { dict set k ca_m5 [lindex $m 1] }
            {^defaultperimeter\s+allm5\s+metal5\s+([0-9.]+)} { dict set k cp_m5 [lindex $m 1] }
            {^defaultareacap\s+allm4\s+metal4\s+([0-9.]+)} { dict set k ca_m4 [lindex $m 1] }
            {^defaultperimeter\s+allm4\s+metal4\s+([0-9.]+)} { dict set k cp_m4 [lindex $m 1] }
            {^defaultoverlap\s+allm5\s+metal5\s+allm4\s+metal4\s+([0-9.]+)} { dict set k co_m5m4 [lindex $m 1] }
            {^defaultsidewall\s+allm5\s+metal5\s+([0-9.]+)\s+([0-9.]+)} {
                dict set k csw_m5 [lindex $m 1]; dict set k csw_m5_off [lindex $m 2] }
        }
    }
    # simulated res_generic_m5: rsh and width bias (combined model library)
    set cdir [file join $pdk libs.tech combined continuous]
    set pf [file join $cdir parameters_res_nom.spice]
    set mf [file join $cdir models_resistors.spice]
    set fh [open $pf]; set ptxt [read $fh]; close $fh
    set fh [open $mf]; set mtxt [read $fh]; close $fh
    # nominal file entries read {a+corner_factor*b}; tt has corner_factor=1
    set ex {\{([-0-9.eE]+)\+corner_factor\*([-0-9.eE]+)\}}
    if {![regexp "sw_sky130_fd_pr__res_generic_m5_rs\\s*=\\s*$ex" $ptxt -> a b]} {
        error "spiral: res_generic_m5 rsh not found in $pf"
    }
    set rs [expr {$a + $b}]
    set swdw 0.0
    if {[regexp "sw_m5_dw\\s*=\\s*$ex" $ptxt -> a b]} { set swdw [expr {$a + $b}] }
    if {![regexp {\+\s*m5_dw\s*=\s*([0-9.eE+-]+)u} $mtxt -> m5dw]} { set m5dw 0.0 }
    dict set k sim_rsh_m5 $rs
    # model: dw = -sw_m5_dw/2 - m5_dw/2 ; ngspice weff = w - 2*dw
    dict set k sim_dw_m5_um [expr {-$swdw*1e6/2.0 - $m5dw/2.0}]
    dict set k sim_files [list $pf $mf]
    # substrate: tau = Rsub*Cox of the kit's own spiral models (docs/spiral.md)
    dict set k sub_tau_s [_sub_tau $pdk]
    foreach need {rsh_m5 rsh_m4 r_via4 ca_m5 cp_m5 ca_m4 cp_m4 co_m5m4 csw_m5
                  met5_thick_um met4_thick_um via4_size_um} {
        if {![dict exists $k $need]} { error "spiral: $need not found in $techf" }
    }
    set kitcache $k
    return $k
}

# _sub_tau -- substrate time constant Rsub*Cox (s) fitted to the kit.
#   The kit has no substrate resistivity; its three spiral models
#   (libs.ref/sky130_fd_pr/spice/sky130_fd_pr__ind_*.model.spice) each put a
#   shunt C from the winding in series with an R to `sub`. In the Yue-Wong
#   model both scale with the area under the winding (Cox ~ A, Rsub ~ 1/A),
#   so their product is a constant of the process: ind_05_125 gives 1.31 ns,
#   ind_05_220 1.20 ns, ind_03_90 1.16 ps (1000x off the other two). The
#   median of the three is taken, so one outlier cannot set it.
#   Results: tau in s (error if fewer than one model is found)
proc ::silt::spiral::_sub_tau {pdk} {
    set taus {}
    foreach f [lsort [glob -nocomplain [file join $pdk libs.ref sky130_fd_pr spice sky130_fd_pr__ind_*.model.spice]]] {
        set fh [open $f]; set t [read $fh]; close $fh
        set r {}; set c {}
        foreach ln [split $t \n] {
            if {[regexp {^R\S+\s+sub\s+(\S+)\s+r='([-0-9.eE+]+)'} $ln -> n v]} { dict set r $n $v }
            if {[regexp {^C\S+\s+(\S+)\s+(\S+)\s+c='([-0-9.eE+]+)'} $ln -> a b v]} { dict set c $a $v; dict set c $b $v }
        }
        dict for {n rv} $r {
            if {[dict exists $c $n]} { lappend taus [expr {$rv*[dict get $c $n]}]; break }
        }
    }
    if {![llength $taus]} { error "spiral: no substrate R-C pair found in the kit's inductor models under $pdk/libs.ref" }
    set taus [lsort -real $taus]
    return [lindex $taus [expr {[llength $taus]/2}]]
}

# ---------------------------------------------------------------- geometry
# geom -- full drawn geometry in um, origin at the spiral centre.
#   Arguments: name, optional layout overrides (gr_gap, gr_cut, gr_width, lead_margin)
#   Results:   dict: turns w s dout din davg rho a0 pitch path (centre-line
#     points of the met5 track from the p1 terminal to the inner via landing),
#     len_path, l_res (rm5 centre-line length = len_path - w), under (met4
#     underpass: x1 y1 x2 y2 centre line), p2end (outer via landing), ncross,
#     nvia (cuts per landing), gr (guard ring box and cut), ...
proc ::silt::spiral::geom {nm args} {
    variable layout_defaults
    set g [parse $nm]
    set g [dict merge $g $layout_defaults $args]
    dict with g {}
    set p [expr {$w + $s}]
    set a0 [expr {$dout/2.0 - $w/2.0}]
    set k [expr {int(floor($turns))}]
    set half [expr {$turns - $k > 0.25}]
    # Mohan's definition of the inner diameter, n = turns
    set din [expr {$dout - 2.0*$turns*$w - 2.0*($turns - 1)*$s}]
    # innermost centre-line half size must leave room for the via landing
    set ain [expr {$a0 - $k*$p}]
    if {$w < 1.6 || $s < 1.6} { error "spiral $nm: met5 width and space must be >= 1.6 um (met5.1, met5.2)" }
    if {2.0*$ain - $w < $s || $din <= 0} {
        error "spiral $nm: too many turns for the outer size (inner diameter [format %.3g $din] um)"
    }
    # terminal distance from the centre: past the guard ring
    set ring_in [expr {$dout/2.0 + $gr_gap}]
    set ring_out [expr {$ring_in + $gr_width}]
    set term [expr {$ring_out + $lead_margin + $w/2.0}]
    # centre line of the met5 track
    if {$half} {
        set path [list [list [expr {-$term}] 0] [list [expr {-$a0}] 0]]
    } else {
        set path [list [list [expr {-$a0}] [expr {-$term}]]]
    }
    for {set t 0} {$t < $k} {incr t} {
        set at [expr {$a0 - $t*$p}]
        set an [expr {$a0 - ($t+1)*$p}]
        lappend path [list [expr {-$at}] $at] [list $at $at] [list $at [expr {-$at}]] \
                     [list [expr {-$an}] [expr {-$at}]]
    }
    set ak [expr {$a0 - $k*$p}]
    if {$half} {
        lappend path [list [expr {-$ak}] $ak] [list $ak $ak] [list $ak 0]
        set under [list $ak 0 $term 0]
    } else {
        lappend path [list [expr {-$ak}] 0]
        set under [list [expr {-$ak}] 0 [expr {-$term}] 0]
    }
    set path [_snap_path $path]
    set len 0.0
    foreach a [lrange $path 0 end-1] b [lrange $path 1 end] {
        set len [expr {$len + abs([lindex $b 0]-[lindex $a 0]) + abs([lindex $b 1]-[lindex $a 1])}]
    }
    set kv [kit]
    # via4 cuts in one w x w landing (Magic's squares-grid: border, size, space)
    set vb [dict get $kv via4_border_um]; set vs [dict get $kv via4_size_um]; set vp [dict get $kv via4_space_um]
    set vland [expr {$w - 2*0.12}]
    set nv1 [expr {int(floor(($vland - 2*$vb + $vp)/($vs + $vp)))}]
    dict set g pitch $p
    dict set g a0 $a0
    dict set g din $din
    dict set g davg [expr {($dout + $din)/2.0}]
    dict set g rho [expr {($dout - $din)/($dout + $din)}]
    dict set g path $path
    dict set g len_path $len
    dict set g l_res [expr {$len - $w}]
    dict set g under $under
    dict set g len_under [expr {abs([lindex $under 2]-[lindex $under 0])}]
    dict set g ncross $k
    dict set g nvia [expr {$nv1*$nv1}]
    dict set g nlanding 2
    dict set g ring_in $ring_in
    dict set g term $term
    dict set g half $half
    return $g
}

proc ::silt::spiral::_snap_path {path} {
    set out {}
    foreach pt $path {
        lappend out [list [_snap [lindex $pt 0]] [_snap [lindex $pt 1]]]
    }
    return $out
}
# snap to the 5 nm manufacturing grid
proc ::silt::spiral::_snap {v} { return [expr {round($v*200.0)/200.0}] }

# ---------------------------------------------------------------- formulas
# Inductance in nH; n turns, dimensions in um (square spiral).
# Current sheet (Mohan 1999): L = mu0 n^2 davg c1/2 (ln(c2/rho) + c3 rho + c4 rho^2)
proc ::silt::spiral::l_current_sheet {n dout din {shape square}} {
    variable mu0
    set davg [expr {($dout + $din)/2.0*1e-6}]
    set rho [expr {($dout - $din)/double($dout + $din)}]
    switch -- $shape {
        square  { lassign {1.27 2.07 0.18 0.13} c1 c2 c3 c4 }
        octagon { lassign {1.07 2.29 0.00 0.19} c1 c2 c3 c4 }
        default { error "l_current_sheet: shape square or octagon" }
    }
    return [expr {$mu0*$n*$n*$davg*$c1/2.0*(log($c2/$rho) + $c3*$rho + $c4*$rho*$rho)*1e9}]
}
# modified Wheeler (Mohan 1999): L = K1 mu0 n^2 davg / (1 + K2 rho)
proc ::silt::spiral::l_wheeler {n dout din} {
    variable mu0
    set davg [expr {($dout + $din)/2.0*1e-6}]
    set rho [expr {($dout - $din)/double($dout + $din)}]
    lassign {2.34 2.75} K1 K2
    return [expr {$K1*$mu0*$n*$n*$davg/(1.0 + $K2*$rho)*1e9}]
}
# monomial fit (Mohan 1999, square): L[nH] = b dout^a1 w^a2 davg^a3 n^a4 s^a5, um
proc ::silt::spiral::l_monomial {n dout din w s} {
    set davg [expr {($dout + $din)/2.0}]
    lassign {1.62e-3 -1.21 -0.147 2.40 1.78 -0.030} b a1 a2 a3 a4 a5
    return [expr {$b*pow($dout,$a1)*pow($w,$a2)*pow($davg,$a3)*pow($n,$a4)*pow($s,$a5)}]
}
# skin effect: R_ac/R_dc of a strip of thickness t whose current flows in an
# effective thickness delta*(1-exp(-t/delta)) (Yue and Wong, IEEE JSSC 33(5) 1998);
# rho = Rsh*t from the kit's sheet resistance.
proc ::silt::spiral::skin_factor {rsh t_um f} {
    variable mu0
    if {$f <= 0} { return 1.0 }
    set t [expr {$t_um*1e-6}]
    set rho [expr {$rsh*$t}]
    set delta [expr {sqrt($rho/(acos(-1)*$f*$mu0))}]
    return [expr {$t/($delta*(1.0 - exp(-$t/$delta)))}]
}
proc ::silt::spiral::skin_depth_um {rsh t_um f} {
    variable mu0
    set rho [expr {$rsh*$t_um*1e-6}]
    return [expr {sqrt($rho/(acos(-1)*$f*$mu0))*1e6}]
}

# figures -- model figures of a spiral.
#   Arguments: name, f_hz (default 2.7e9)
#   Results:   dict l_nh l_wheeler_nh l_monomial_nh r_dc_ohm r_ac_ohm q c_sub_ff
#     c_turn_ff fsr_ghz length_um (+ parts: r_m5_dc r_m4_dc r_via_dc, skin)
proc ::silt::spiral::figures {nm {f 2.7e9}} {
    set g [geom $nm]
    set kv [kit]
    dict with g {}
    set L [l_current_sheet $turns $dout $din]
    # series R (DC): met5 track (rm5 length, corners one square each, plus
    # the two terminal squares), met4 underpass, two via4 landings.
    set r5 [expr {[dict get $kv rsh_m5]*$len_path/$w}]
    set wu $w
    set len4 [expr {$len_under + $w}]
    set r4 [expr {[dict get $kv rsh_m4]*$len_under/$wu}]
    set rv [expr {2.0*[dict get $kv r_via4]/$nvia}]
    set rdc [expr {$r5 + $r4 + $rv}]
    set k5 [skin_factor [dict get $kv rsh_m5] [dict get $kv met5_thick_um] $f]
    set k4 [skin_factor [dict get $kv rsh_m4] [dict get $kv met4_thick_um] $f]
    set rac [expr {$r5*$k5 + $r4*$k4 + $rv}]
    # capacitance to substrate (aF): met5 track area and perimeter, met4 underpass
    #  fringe: only the exposed edges (outer edge of the outer turn, inner
    #  edge of the inner turn, both sides of the leads); edges facing the
    #  next turn at s << met5 height are taken as shielded.
    set a5 [expr {$len_path*$w + $w*$w}]
    set p5 [expr {4.0*$dout + 4.0*$din + 4.0*($term - $a0)}]
    set a4 [expr {$len4*$wu}]
    set p4 [expr {2.0*($len4 + $wu)}]
    set csub [expr {([dict get $kv ca_m5]*$a5 + [dict get $kv cp_m5]*$p5 +
                     [dict get $kv ca_m4]*$a4 + [dict get $kv cp_m4]*$p4)*1e-3}]
    # shunt (port-to-port) capacitance (fF):
    #  underpass overlap, every crossing at full voltage (Yue 1998): ncross*w*wu*Cov
    set cov [expr {$ncross*$w*$wu*[dict get $kv co_m5m4]*1e-3}]
    #  turn-to-turn sidewall: Magic's sidewall law C = csw*len/(s + offset);
    #  adjacent turns differ by ~V/turns, so the stored energy equals that of
    #  C_sw,total/turns^2 across the ports.
    #  facing length: the track less its outermost turn and the p1 lead
    set lpar [expr {$len_path - 8.0*$a0 - ($term - $a0)}]
    if {$lpar < 0} { set lpar 0 }
    set csw [expr {[dict get $kv csw_m5]*$lpar/($s + [dict get $kv csw_m5_off])*1e-3}]
    set cturn [expr {$cov + $csw/($turns*$turns)}]
    # one-port (p2 and sub grounded) admittance: Q and self-resonance
    set tau [dict get $kv sub_tau_s]
    set q [_q $L $rac [expr {$csub/2.0}] $cturn $f $tau]
    #  (the substrate-side C seen through Rsub shrinks by 1/(1+(w tau)^2):
    #  a fixed-point iteration on w)
    set Lh [expr {$L*1e-9}]
    set wsr [expr {1.0/sqrt($Lh*($csub/2.0 + $cturn)*1e-15)}]
    for {set it 0} {$it < 50} {incr it} {
        set Ct [expr {($cturn + $csub/2.0/(1.0 + pow($wsr*$tau, 2)))*1e-15}]
        set w2 [expr {1.0/($Lh*$Ct) - ($rdc*$rdc)/($Lh*$Lh)}]
        if {$w2 <= 0} break
        set wsr [expr {sqrt($w2)}]
    }
    set fsr [expr {$w2 > 0 ? $wsr/(2*acos(-1))/1e9 : 0.0}]
    return [dict create name $nm f_hz $f \
        l_nh $L l_wheeler_nh [l_wheeler $turns $dout $din] \
        l_monomial_nh [l_monomial $turns $dout $din $w $s] \
        r_dc_ohm $rdc r_ac_ohm $rac q $q q_wl_r [expr {2*acos(-1)*$f*$L*1e-9/$rac}] \
        c_sub_ff $csub c_turn_ff $cturn \
        r_sub_ohm [expr {$tau/($csub/2.0*1e-15)}] sub_tau_s $tau \
        fsr_ghz $fsr length_um $len_path l_res_um $l_res din_um $din \
        r_m5_dc_ohm $r5 r_m4_dc_ohm $r4 r_via_dc_ohm $rv \
        c_overlap_ff $cov c_sidewall_total_ff $csw \
        skin_m5 $k5 skin_m4 $k4 \
        skin_depth_m5_um [expr {$f > 0 ? [skin_depth_um [dict get $kv rsh_m5] [dict get $kv met5_thick_um] $f] : "inf"}]]
}

# Q = -Im(Y11)/Re(Y11) with Y11 = jwCt + jwC1/(1 + jwC1 Rsub) + 1/(R + jwL),
# Rsub = tau/C1 (tau 0: C1 straight to ground); L nH, C fF, tau s
proc ::silt::spiral::_q {L R C1 Ct f {tau 0}} {
    set w [expr {2*acos(-1)*$f}]
    set Lh [expr {$L*1e-9}]
    set den [expr {$R*$R + $w*$w*$Lh*$Lh}]
    set re [expr {$R/$den}]
    set im [expr {-$w*$Lh/$den + $w*$Ct*1e-15}]
    # series C1-Rsub: x = w C1 Rsub = w tau
    set c1 [expr {$C1*1e-15}]; set x [expr {$w*$tau}]
    set re [expr {$re + $w*$c1*$x/(1.0 + $x*$x)}]
    set im [expr {$im + $w*$c1/(1.0 + $x*$x)}]
    return [expr {-$im/$re}]
}

# subckt -- SPICE text of the spiral.
#   Arguments: name ?-lvs? ?-f hz?
#   Results:   ".subckt NAME p1 p2 sub ... .ends". Sim view: L (the only
#     ideal element) in series with sky130_fd_pr__res_generic_m5 sized to the
#     model's DC R (track, underpass, vias) and a skin-effect section that
#     brings the R to the model's R at f (default 2.7 GHz), plus the
#     parasitic capacitances, each to the substrate through Rsub. LVS view: the res_generic_m5 with the
#     drawn rm5 W and L alone (L shorted, caps opened), as Magic extracts it.
proc ::silt::spiral::subckt {nm args} {
    set lvs 0; set f 2.7e9
    while {[llength $args]} {
        set args [lassign $args a]
        switch -- $a {
            -lvs { set lvs 1 }
            -f   { set args [lassign $args f] }
            default { error "spiral subckt: unknown option $a (use -lvs, -f hz)" }
        }
    }
    set g [geom $nm]
    set w [dict get $g w]
    set lres [_num [format %.3f [dict get $g l_res]]]
    if {$lvs} {
        return [join [list \
            "* $nm: LVS view (layout extracts one res_generic_m5 over the rm5 track)" \
            ".subckt $nm p1 p2 sub" \
            "R1 p1 p2 sky130_fd_pr__res_generic_m5 w=[_num $w] l=$lres" \
            ".ends $nm"] \n]\n
    }
    set fg [figures $nm $f]
    set kv [kit]
    # simulated R = sim_rsh * l / (w - 2 dw)  ->  l giving the model's R_ac
    # simulated R = sim_rsh * l / (w - 2 dw)  ->  l giving the model's R_dc.
    # Skin effect: Rx || Lx in series, wLx = 2 Rx at f, gives Z = 0.8 Rx +
    # j0.4 Rx at f and 0 at DC; Rx = (R_ac - R_dc)/0.8 and L1 = L - 0.4 Rx/w,
    # so Z(f) = R_ac + jwL exactly while a 100 ns ESD pulse sees R_dc
    # (Lx/Rx = 2/w = 118 ps at 2.7 GHz).
    set weff [expr {$w - 2.0*[dict get $kv sim_dw_m5_um]}]
    set leff [expr {[dict get $fg r_dc_ohm]*$weff/[dict get $kv sim_rsh_m5]}]
    set om [expr {2*acos(-1)*$f}]
    set rx [expr {([dict get $fg r_ac_ohm] - [dict get $fg r_dc_ohm])/0.8}]
    set lx [expr {2.0*$rx/$om}]
    set l1 [expr {[dict get $fg l_nh]*1e-9 - 0.4*$rx/$om}]
    set ch [expr {[dict get $fg c_sub_ff]/2.0}]
    return [join [list \
        "* $nm: SILT spiral sim view, lib/silt/spiral.tcl (f=[format %.4g $f] Hz)" \
        "* L=[format %.4f [dict get $fg l_nh]] nH (current sheet), R_dc=[format %.4f [dict get $fg r_dc_ohm]] R_ac=[format %.4f [dict get $fg r_ac_ohm]] ohm, drawn rm5 l=$lres um" \
        "* substrate: each half of C_sub in series with Rsub = tau/C, tau = [format %.4g [dict get $fg sub_tau_s]] s (the kit's spiral models, docs/spiral.md)" \
        ".subckt $nm p1 p2 sub" \
        "L1 p1 m [format %.6g [expr {$l1*1e9}]]n" \
        "R1 m k sky130_fd_pr__res_generic_m5 w=[_num $w] l=[format %.6g $leff]" \
        "R4 k p2 [format %.6g $rx]" \
        "L2 k p2 [format %.6g [expr {$lx*1e9}]]n" \
        "C1 p1 s1 [format %.6g $ch]f" \
        "R2 s1 sub [format %.6g [dict get $fg r_sub_ohm]]" \
        "C2 p2 s2 [format %.6g $ch]f" \
        "R3 s2 sub [format %.6g [dict get $fg r_sub_ohm]]" \
        "C3 p1 p2 [format %.6g [dict get $fg c_turn_ff]]f" \
        ".ends $nm"] \n]\n
}

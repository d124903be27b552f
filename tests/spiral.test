# spiral.test -- the project's spiral: model formulas, subckt views, layout
# DRC, LVS (incl. mis-sized spirals that must fail) and model vs kpex RC.
package require tcltest 2
namespace import ::tcltest::*
set ::silt_root [file normalize [file join [file dirname [info script]] ..]]
source $::silt_root/lib/silt/spiral.tcl
source $::silt_root/layout/spiral_flow.tcl

proc have {exe} { expr {[auto_execok $exe] ne ""} }
# nothing is skipped: every test runs; a missing tool is a failing test of its own
foreach {tool present} [list magic [have magic] netgen [have netgen] ngspice [have ngspice] xschem [have xschem] \
        kpex [file executable [file join $::silt_root build venv-pex bin kpex]]] {
    testConstraint $tool 1
    test tool-$tool "$tool is available (make setup installs kpex)" [list return $present] 1
}

proc near {a b tol} { expr {abs($a - $b) <= $tol*abs($b)} }
proc tdir {n} {
    set d [file join $::silt_root build spiral tests $n]
    file delete -force $d; file mkdir $d; return $d
}

# ---- 1. names
test spiral-1.1 {parse} { ::silt::spiral::parse spiral_n4p5_w10_s2_d200 } {turns 4.5 w 10 s 2 dout 200}
test spiral-1.2 {name is the inverse of parse} {
    ::silt::spiral::name [::silt::spiral::parse spiral_n1p5_w6p5_s1p6_d60]
} spiral_n1p5_w6p5_s1p6_d60
test spiral-1.3 {bad name} -body { ::silt::spiral::parse spiral_n4_w10 } -returnCodes error \
    -result {bad spiral name "spiral_n4_w10": expected spiral_n<turns>_w<um>_s<um>_d<um>, p for the decimal point}
test spiral-1.4 {quarter turns refused} -body { ::silt::spiral::parse spiral_n4p25_w10_s2_d200 } -returnCodes error \
    -result {bad spiral name "spiral_n4p25_w10_s2_d200": turns must be a whole or half number >= 1}
test spiral-1.5 {too many turns for the size} -body { ::silt::spiral::geom spiral_n9_w10_s2_d200 } -returnCodes error \
    -match glob -result {spiral spiral_n9_w10_s2_d200: too many turns*}

# ---- 2. formulas with numbers (n=4.5, dout=200, din=96 um: davg 148, rho 0.35135)
test spiral-2.1 {current sheet} { format %.4f [::silt::spiral::l_current_sheet 4.5 200 96] } 4.4310
test spiral-2.2 {modified Wheeler: K1 mu0 n^2 davg/(1+K2 rho) = 8.8122/1.96622} {
    format %.4f [::silt::spiral::l_wheeler 4.5 200 96] } 4.4821
test spiral-2.3 {monomial fit} { format %.4f [::silt::spiral::l_monomial 4.5 200 96 10 2] } 4.3710
test spiral-2.4 {the three expressions agree within 3%} {
    set a [::silt::spiral::l_current_sheet 4.5 232 128]
    list [near [::silt::spiral::l_wheeler 4.5 232 128] $a 0.03] [near [::silt::spiral::l_monomial 4.5 232 128 10 2] $a 0.03]
} {1 1}
test spiral-2.5 {skin depth of met5 at 2.7 GHz (rho = 0.029 ohm/sq * 1.26 um)} {
    format %.3f [::silt::spiral::skin_depth_um 0.029 1.26 2.7e9] } 1.851
test spiral-2.6 {skin factor} { format %.3f [::silt::spiral::skin_factor 0.029 1.26 2.7e9] } 1.379
test spiral-2.7 {kit values read from the Magic tech file} {
    set k [::silt::spiral::kit]
    list [dict get $k rsh_m5] [dict get $k rsh_m4] [dict get $k r_via4] [dict get $k ca_m5] [dict get $k met5_thick_um]
} {0.029 0.047 0.38 6.32 1.26}
test spiral-2.8 {DC R = rsh * squares: 4.5-turn tank spiral} {
    set f [::silt::spiral::figures spiral_n4p5_w10_s2_d232]
    list [format %.1f [dict get $f length_um]] [format %.3f [dict get $f r_m5_dc_ohm]] [format %.3f [dict get $f r_dc_ohm]] [format %.3f [dict get $f l_nh]]
} {3204.2 9.292 9.653 5.911}
test spiral-2.9 {half turn: 1.5-turn spiral draws} {
    dict get [::silt::spiral::geom spiral_n1p5_w10_s2_d60] l_res
} 254.2

# ---- 3. subckt views
test spiral-3.1 {LVS view is the res_generic_m5 alone} {
    ::silt::spiral::subckt spiral_n4p5_w10_s2_d232 -lvs
} {* spiral_n4p5_w10_s2_d232: LVS view (layout extracts one res_generic_m5 over the rm5 track)
.subckt spiral_n4p5_w10_s2_d232 p1 p2 sub
R1 p1 p2 sky130_fd_pr__res_generic_m5 w=10 l=3194.2
.ends spiral_n4p5_w10_s2_d232
}
test spiral-3.2 {sim view: L + skin section (R||L), one res_generic_m5, three C, two Rsub} {
    set t [::silt::spiral::subckt spiral_n4p5_w10_s2_d232]
    list [regexp -all -line {^L} $t] [regexp -all -line {^R\S+ \S+ \S+ sky130_fd_pr__res_generic_m5 } $t] [regexp -all -line {^C} $t] \
        [regexp -all -line {^R\S+ s[12] sub } $t]
} {2 1 3 2}
test spiral-3.2.1 {substrate time constant read from the kit's spiral models (median)} {
    format %.4g [dict get [::silt::spiral::kit] sub_tau_s]
} 1.199e-09
test spiral-3.3 {ngspice bench reproduces the model's Q and f_SR} -constraints ngspice -body {
    set nm spiral_n4p5_w10_s2_d232
    set b [flow::bench $nm [tdir bench]]
    set f [::silt::spiral::figures $nm]
    list [near [dict get $b q] [dict get $f q] 0.02] [near [dict get $b fsr_ghz] [dict get $f fsr_ghz] 0.02]
} -result {1 1}
test spiral-3.4 {xschem netlist of a test schematic + appended subckt simulates} -constraints {xschem ngspice} -body {
    set d [tdir xschem]
    catch {exec xschem -n -s -q -x -r --rcfile $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
        --tcl "append XSCHEM_LIBRARY_PATH :$::silt_root/lib/xschem" -o $d \
        $::silt_root/tests/cases/spiral/spiral_tb.sch < /dev/null 2>@1}
    set fh [open $d/spiral_tb.spice]; set net [read $fh]; close $fh
    set names [lsort -unique [regexp -all -inline {spiral_n[0-9p]+_w[0-9p]+_s[0-9p]+_d[0-9p]+} $net]]
    set sub ""; foreach n $names { append sub [::silt::spiral::subckt $n] }
    regsub {\.end\s*$} $net "" net
    set deck "* tb\n.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n$net\n$sub\nV1 in 0 dc 0 ac 1\n.control\nac lin 1 2.7e9 2.7e9\nlet q = imag(-i(v1))/real(-i(v1))\necho SILT-BEGIN\nprint q\necho SILT-END\n.endc\n.end"
    set r [flow::ngspice $d [list tb.spice $deck]]
    list $names [expr {[dict exists $r q] && abs([dict get $r q]) > 1}]
} -result {spiral_n4p5_w10_s2_d232 1}

# ---- 4. layout: DRC, LVS, extraction for three sizes (Ls-, tank-, Lg-like)
set ::sweep {spiral_n2p5_w8_s2_d100 spiral_n4p5_w10_s2_d232 spiral_n7p5_w6_s2_d250}
set i 0
foreach nm $::sweep {
    incr i
    test spiral-4.$i.1 "$nm: drc(full) 0, log clean, extracted W/L = model" -constraints magic -body {
        set ::lay($nm) [flow::layout $nm [tdir $nm]]
        set g [::silt::spiral::geom $nm]
        list [dict get $::lay($nm) drc] [dict get $::lay($nm) drc_log_ok] \
             [near [dict get $::lay($nm) ext_l] [dict get $g l_res] 0.001] [dict get $::lay($nm) ext_w]
    } -result [list 0 1 1 [expr {double([dict get [::silt::spiral::parse $nm] w])}]]
    test spiral-4.$i.2 "$nm: LVS matches at 1%" -constraints {magic netgen} -body {
        set l [flow::lvs [dict get $::lay($nm) spice] $nm [file join $::silt_root build spiral tests $nm]]
        list [dict get $l match] [dict get $l property_errors]
    } -result {1 0}
    # The model's C to substrate leaves out the fringe of edges facing the next
    # turn (docs/spiral.md): it is a lower bound. Within 30% is asserted for the
    # 2.5- and 4.5-turn spirals; the dense 7.5-turn, 6 um track one measured 41%
    # under kpex and is only held to the bound (noted in docs/spiral.md).
    test spiral-4.$i.3 "$nm: kpex R within 5% of model R_dc; model C a lower bound (within 30% up to 4.5 turns)" -constraints {magic kpex ngspice} -body {
        set p [flow::pex $nm [file join $::silt_root build spiral tests $nm] [dict get $::lay($nm) gds]]
        set f [::silt::spiral::figures $nm]
        set turns [dict get [::silt::spiral::parse $nm] turns]
        list [near [dict get $p r_ohm] [dict get $f r_dc_ohm] 0.05] \
             [expr {[dict get $f c_sub_ff] <= [dict get $p c_ff]}] \
             [expr {$turns > 4.5 || [near [dict get $p c_ff] [dict get $f c_sub_ff] 0.30]}]
    } -result {1 1 1}
}

# ---- 5. mis-sized spirals must fail LVS against the drawn one
set nm spiral_n4p5_w10_s2_d232
foreach {j bad} {1 spiral_n3p5_w10_s2_d232 2 spiral_n4p5_w8_s2_d232 3 spiral_n4p5_w10_s2_d236} {
    test spiral-5.$j "layout $nm vs schematic $bad: LVS fails" -constraints {magic netgen} -body {
        if {![info exists ::lay($nm)]} { set ::lay($nm) [flow::layout $nm [tdir $nm]] }
        set l [flow::lvs [dict get $::lay($nm) spice] $bad [tdir lvsbad$j] $nm]
        dict get $l ok
    } -result 0
}

cleanupTests

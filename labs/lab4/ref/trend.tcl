#!/usr/bin/env tclsh
# trend.tcl -- lab 4 trend study: five SKY130 tanks from 2.5 to 6.5 turns,
# each re-tuned to 2.7 GHz with the MIM, through the lab's own benches:
# tank_f0, tank_sp (S21 loss, NF added; diodes-only printed alongside) and
# tank_pulse (four-mode pad voltage) -- against L. Compare Ker Figs. 5, 7
# (loss falls as L grows) and Table II (ESD level falls with more turns).
#
#   tclsh labs/lab4/ref/trend.tcl ?corner? ?width_um?    (from the repo root)
#
# Writes build/lab4/trend-<corner>-w<width>.md (table) and .svg (plot).
# Each tank: spiral_n<N>_w<W>_s2_d<D>, D chosen so that L is nearest the
# Table I inductance of that turn count while the MIM stays >= 50 fF;
# the MIM is then tuned in two passes of tank_f0 (tank_f0 definition in
# bench/tank_f0.spice). The schematic is the reference esd_tank.sch with
# the spiral model and the MIM W/L replaced (same diodes, DNW, clamp).

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root lib silt silt.tcl]

set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
set width  [expr {$argc > 1 ? [lindex $argv 1] : 10}]
set space 2
set f0 2.7
# Ker Table I: inductance (nH) per turn count (refs/000, Table I); used as targets only
set targets {2.5 2.17 3.5 3.74 4.5 5.88 5.5 8.64 6.5 12.12}

set out [file join $root build lab4]
file mkdir $out
set ref_sch [::silt::util::readfile [file join $here esd_tank.sch]]
regexp {model=(spiral_\S+)} $ref_sch -> ref_spiral
regexp {model=cap_mim_m3_1 W=(\S+) L=(\S+)} $ref_sch -> ref_w ref_l
set lib [::silt::util::kitfile libs.tech/combined/sky130.lib.spice]

proc mim_side {c_ff} { return [format %.2f [expr {sqrt($c_ff/2.0) - 0.15}]] }
proc mim_c {side} { return [expr {2.0*($side + 0.15)*($side + 0.15)}] }

# make a case folder holding esd_tank.sch (spiral, MIM side) + clamp; returns netlist path
proc make_case {tag spiral side} {
    global out ref_sch ref_spiral ref_w ref_l here
    set d [file join $out trend $tag]
    file delete -force $d; file mkdir $d
    set t [string map [list $ref_spiral $spiral "W=$ref_w L=$ref_l" "W=$side L=$side"] $ref_sch]
    ::silt::util::writefile [file join $d esd_tank.sch] $t
    foreach f {clamp.sch clamp.sym} { file copy -force [file join $here $f] $d }
    return [::silt::bench::dut_netlist $d esd_tank [file join $d net]]
}
# run benches on several netlists in parallel. jobs: list {tag net bench}
proc run_all {jobs} {
    global out lib corner root
    set js {}
    foreach j $jobs {
        lassign $j tag net b
        set rd [file join $out trend $tag run-$b]
        set tpl [::silt::util::readfile [file join $root labs lab4 bench $b.spice]]
        ::silt::bench::prepare $rd [::silt::bench::fill $tpl [dict create LIB $lib CORNER $corner DUT $net RUNDIR $rd]]
        lappend js [dict create id $tag/$b rundir $rd]
    }
    set r [::silt::bench::run $js -timeout 900]
    set m {}
    dict for {id v} $r { dict set m $id [dict get $v measures] }
    return $m
}

# 1. geometry per turn count
set tanks {}
foreach {n lt} $targets {
    set best {}
    for {set d 100} {$d <= 500} {incr d 2} {
        set nm [::silt::spiral::name [dict create turns $n w $width s $space dout $d]]
        if {[catch {::silt::spiral::figures $nm} fg]} continue
        set l [dict get $fg l_nh]
        set cpar [expr {[dict get $fg c_sub_ff]/2.0 + [dict get $fg c_turn_ff]}]
        set cneed [expr {1e15/(pow(2*acos(-1)*$f0*1e9,2)*$l*1e-9)}]
        # ~130 fF for the p-well/DNW junction, measured on the reference
        set cmim [expr {$cneed - $cpar - 130.0}]
        if {$cmim < 50} continue
        set err [expr {abs($l - $lt)}]
        if {$best eq "" || $err < [lindex $best 0]} { set best [list $err $nm $l $cmim $fg] }
    }
    if {$best eq ""} { puts stderr "no feasible spiral for $n turns at w=$width"; continue }
    lassign $best - nm l cmim fg
    dict set tanks $nm [dict create turns $n l $l side [mim_side $cmim] fg $fg target $lt]
}
dict set tanks $ref_spiral [dict create turns ref l [dict get [::silt::spiral::figures $ref_spiral] l_nh] side $ref_w fg [::silt::spiral::figures $ref_spiral] target - fixed 1]

# 2. tune the MIM: two passes of tank_f0
foreach pass {1 2} {
    set jobs {}
    dict for {nm t} $tanks {
        if {[dict exists $t fixed]} continue
        lappend jobs [list $nm [make_case $nm $nm [dict get $t side]] tank_f0]
    }
    set m [run_all $jobs]
    dict for {nm t} $tanks {
        if {[dict exists $t fixed]} continue
        if {![dict exists $m $nm/tank_f0 tank_f0_ghz]} { puts stderr "$nm: no f0"; continue }
        set f [dict get $m $nm/tank_f0 tank_f0_ghz]
        set ctot [expr {1e15/(pow(2*acos(-1)*$f*1e9,2)*[dict get $t l]*1e-9)}]
        set c [expr {[mim_c [dict get $t side]] + $ctot*(pow($f/$f0,2) - 1.0)}]
        dict set tanks $nm side [mim_side $c]
        puts "pass $pass: $nm f0 = [format %.3f $f] GHz -> MIM [dict get $tanks $nm side] um"
    }
}

# 3. all benches on the tuned tanks
set jobs {}
dict for {nm t} $tanks {
    set net [make_case $nm $nm [dict get $t side]]
    foreach b {tank_f0 tank_sp tank_pulse} { lappend jobs [list $nm $net $b] }
}
set m [run_all $jobs]

proc g {m id k} { if {[dict exists $m $id $k]} { return [dict get $m $id $k] } ; return nan }
proc f2 {v {fmt %.2f}} { if {$v eq "nan"} { return nan } ; return [format $fmt $v] }
set rows {}
dict for {nm t} $tanks {
    set fg [dict get $t fg]
    lappend rows [list [dict get $t l] $nm $t \
        [g $m $nm/tank_f0 tank_f0_ghz] [g $m $nm/tank_sp s21_loss_db] [g $m $nm/tank_sp nf_added_db] \
        [g $m $nm/tank_pulse pad_v_pd] [g $m $nm/tank_pulse pad_v_ps] [g $m $nm/tank_pulse pad_v_nd] [g $m $nm/tank_pulse pad_v_ns] \
        [g $m $nm/tank_sp s21_loss_diodes_db] [g $m $nm/tank_sp nf_added_diodes_db]]
}
set rows [lsort -real -index 0 $rows]
set md "# Lab 4 trend: tank against L ($corner, track width $width um; reference tank marked ref)\n\n"
append md "Generated by labs/lab4/ref/trend.tcl. Benches: labs/lab4/bench/tank_f0, tank_sp, tank_pulse. Limits: loss, NF <= 0.8 dB; |V_pad| <= 5.0 V.\n\n"
append md "| turns | spiral | L (nH) | R_dc (ohm) | R_ac (ohm) | Q (model) | MIM (um) | f0 (GHz) | S21 loss (dB) | NF added (dB) | PD (V) | PS (V) | ND (V) | NS (V) |\n"
append md "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
set dio {}
foreach r $rows {
    lassign $r l nm t f0m loss nf pd ps nd ns dl dn
    set fg [dict get $t fg]
    append md "| [dict get $t turns] | $nm | [f2 $l] | [f2 [dict get $fg r_dc_ohm]] | [f2 [dict get $fg r_ac_ohm]] | [f2 [dict get $fg q] %.1f] | [dict get $t side] | [f2 $f0m %.3f] | [f2 $loss] | [f2 $nf] | [f2 $pd] | [f2 $ps] | [f2 $nd] | [f2 $ns] |\n"
    set dio [list $dl $dn]
}
append md "\nDiodes only (Ker Fig. 1, same diodes, no tank): S21 loss [f2 [lindex $dio 0]] dB, NF added [f2 [lindex $dio 1] %.3f] dB.\n"
set base [file join $out trend-$corner-w$width]
::silt::util::writefile $base.md $md
puts $md

# 4. SVG plot: left loss/NF vs L, right |V_pad| vs L
set W 900; set H 380
set svg "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='sans-serif' font-size='12'>\n<rect width='100%' height='100%' fill='white'/>\n"
set lmax 0
foreach r $rows { if {[lindex $r 0] > $lmax} { set lmax [lindex $r 0] } }
set lmax [expr {ceil($lmax + 0.5)}]
proc panel {x0 title ymax series ylab} {
    upvar svg svg rows rows lmax lmax
    set pw 360; set ph 280; set y0 40
    append svg "<text x='[expr {$x0+$pw/2}]' y='25' text-anchor='middle'>$title</text>\n"
    append svg "<rect x='$x0' y='$y0' width='$pw' height='$ph' fill='none' stroke='black'/>\n"
    for {set i 0} {$i <= 4} {incr i} {
        set yv [expr {$ymax*$i/4.0}]; set y [expr {$y0 + $ph - $ph*$i/4.0}]
        append svg "<text x='[expr {$x0-5}]' y='$y' text-anchor='end'>[format %.2g $yv]</text>\n"
        set xv [expr {$lmax*$i/4.0}]; set x [expr {$x0 + $pw*$i/4.0}]
        append svg "<text x='$x' y='[expr {$y0+$ph+15}]' text-anchor='middle'>[format %.3g $xv]</text>\n"
    }
    append svg "<text x='[expr {$x0+$pw/2}]' y='[expr {$y0+$ph+32}]' text-anchor='middle'>L (nH)</text>\n"
    append svg "<text x='[expr {$x0-40}]' y='[expr {$y0+$ph/2}]' text-anchor='middle' transform='rotate(-90 [expr {$x0-40}] [expr {$y0+$ph/2}])'>$ylab</text>\n"
    set k 0
    foreach {idx name colour limit} $series {
        set pts {}
        foreach r $rows {
            set v [lindex $r $idx]
            if {$v eq "nan"} continue
            set x [expr {$x0 + $pw*[lindex $r 0]/$lmax}]
            set y [expr {$y0 + $ph - $ph*min($v,$ymax)/$ymax}]
            lappend pts "[format %.1f $x],[format %.1f $y]"
            append svg "<circle cx='[format %.1f $x]' cy='[format %.1f $y]' r='3' fill='$colour'/>\n"
        }
        append svg "<polyline points='[join $pts { }]' fill='none' stroke='$colour'/>\n"
        append svg "<text x='[expr {$x0+8}]' y='[expr {$y0+15+15*$k}]' fill='$colour'>$name</text>\n"
        incr k
    }
    if {$limit ne ""} {
        set y [expr {$y0 + $ph - $ph*$limit/$ymax}]
        append svg "<line x1='$x0' x2='[expr {$x0+$pw}]' y1='$y' y2='$y' stroke='gray' stroke-dasharray='4 3'/>\n"
    }
}
panel 70 "S21 loss and NF added at 2.7 GHz ($corner)" 1.6 {4 "S21 loss" blue 0.8 5 "NF added" red {}} dB
set vmax 1
foreach r $rows { foreach i {6 7 8 9} { set v [lindex $r $i]; if {$v ne "nan" && $v > $vmax} { set vmax $v } } }
panel 520 "peak |V_pad|, 1.33 A pulse ($corner)" [expr {ceil($vmax+1)}] {6 PD green 5.0 7 PS orange {} 8 ND red {} 9 NS blue {}} V
append svg "</svg>\n"
::silt::util::writefile $base.svg $svg
puts "wrote $base.md $base.svg"

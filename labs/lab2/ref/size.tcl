#!/usr/bin/env tclsh
# Lab 2 reference hand sizing (tclsh size.tcl). Inputs: the op-point bench
# labs/lab2/bench/nfet_op.spice, run at tt with WTOT=700 NF=70 LCH=0.15 JD=3.3 VDS=0.5
# (numbers pasted below as printed). Prints the parameters lna.sch uses and the
# hand values they came from. Tolerance hand vs simulation: see handout.md.
set op {gm 4.648923e-02 cgs 3.628459e-13 cgg 4.539896e-13 id 2.310143e-03 vgs 0.6112717 vdsat 0.08007274}
set f0 2.7e9; set Rs 50.0; set vdd 1.2
set pi [expr {acos(-1)}]; set w0 [expr {2*$pi*$f0}]
proc fingers {wtot wf} { expr {int(round($wtot/$wf))} }
proc ls_from_wt {rs wt} { expr {$rs/$wt} }                     ;# Ker eq. (1): wT Ls = Rs
proc lg_from_resonance {w0 cgg ls} { expr {1.0/($w0*$w0*$cgg) - $ls} }
proc ld_from_resonance {w0 cd} { expr {1.0/($w0*$w0*$cd)} }
proc mirror_ratio {w1 wb} { expr {$w1/double($wb)} }
set W1 700.0; set Wf 10.0; set NF1 [fingers $W1 $Wf]
set wt [expr {[dict get $op gm]/[dict get $op cgg]}]
set Ls [ls_from_wt $Rs $wt]
set Lg [lg_from_resonance $w0 [dict get $op cgg] $Ls]
set ratio [mirror_ratio $W1 10.0]
set iref [expr {[dict get $op id]/$ratio}]
set rref [expr {($vdd - [dict get $op vgs])/$iref}]
puts [format "M1: W=%g nf=%d (finger %g um), Id=%.3f mA, gm=%.1f mS, wT=%.3g rad/s (fT %.1f GHz)" \
    $W1 $NF1 $Wf [expr {[dict get $op id]*1e3}] [expr {[dict get $op gm]*1e3}] $wt [expr {$wt/2/$pi/1e9}]]
puts [format "Ls = Rs/wT = %.3f nH  (schematic: spiral_n1p5_w30_s3_d200, 0.548 nH)" [expr {$Ls*1e9}]]
puts [format "Lg = 1/(w0^2 Cgg) - Ls = %.2f nH  (schematic: spiral_n2p5_w30_s2_d400, 3.53 nH: the pad diodes and the spirals' substrate C reshape the input network, see handout)" [expr {$Lg*1e9}]]
puts [format "Mirror 1:%g, Iref = %.1f uA, Rref = (VDD - Vgs)/Iref = %.1f kohm (schematic: xhigh_po 0p35 L=2.1)" $ratio [expr {$iref*1e6}] [expr {$rref/1e3}]]
puts [format "Headroom: VDD - 2 Vdsat = %.2f V for the two stacked devices" [expr {$vdd - 2*[dict get $op vdsat]}]]
puts "Cascode M2: nfet_01v8_lvt W=560 nf=56 (gate to vdd); Ld spiral_n2p5_w30_s2_d350 (2.77 nH) resonates the d node with no MIM; Co 16x16 MIM output match"

#!/usr/bin/env tclsh
# Lab 2 STARTER hand sizing: fill in the procs (each errors TODO until you do) (tclsh size.tcl). Inputs: the op-point bench
# labs/lab2/bench/nfet_op.spice, run at tt with WTOT=700 NF=70 LCH=0.15 JD=3.3 VDS=0.5
# (numbers pasted below as printed). Prints the parameters lna.sch uses and the
# hand values they came from. Tolerance hand vs simulation: see handout.md.
# paste your nfet_op.spice results here (values below: TODO, placeholders)
set op {gm 1 cgs 1 cgg 1 id 1 vgs 0 vdsat 0}
set f0 2.7e9; set Rs 50.0; set vdd 1.2
set pi [expr {acos(-1)}]; set w0 [expr {2*$pi*$f0}]
proc fingers {wtot wf} { error "TODO: finger count from total width and finger width" }
proc ls_from_wt {rs wt} { error "TODO: Ls from wT (Ker eq. 1, /work/shared/refs/000_*.txt)" }
proc lg_from_resonance {w0 cgg ls} { error "TODO: Lg from the input resonance at f0" }
proc ld_from_resonance {w0 cd} { error "TODO: Ld from the drain-node resonance" }
proc mirror_ratio {w1 wb} { error "TODO: bias mirror ratio" }
set W1 700.0; set Wf 10.0; set NF1 [fingers $W1 $Wf]
# ngspice's op cgg/cgs of BSIM4 are the intrinsic charges only: the overlap
# capacitances (kit model sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice, cgso = cgdo =
# 2.392894381e-10 F/m) come on top, W*cgso = 0.17 pF each for W = 700 um. Cgd is
# Miller-doubled by the cascode (gain d1/g ~ -gm1/gm2 ~ -1).
set cgso 2.392894381e-10; set cgdo 2.392894381e-10
set cgs_tot [expr {[dict get $op cgs] + $W1*1e-6*$cgso}]
set cin [expr {[dict get $op cgg] + $W1*1e-6*($cgso + 2*$cgdo)}]
set wt [expr {[dict get $op gm]/$cgs_tot}]
set Ls [ls_from_wt $Rs $wt]
set Lg [lg_from_resonance $w0 $cin $Ls]
set ratio [mirror_ratio $W1 10.0]
set iref [expr {[dict get $op id]/$ratio}]
set rref [expr {($vdd - [dict get $op vgs])/$iref}]
puts [format "M1: W=%g nf=%d (finger %g um), Id=%.3f mA, gm=%.1f mS, wT=%.3g rad/s (fT %.1f GHz); Cgs+ov %.3f pF, Cin %.3f pF" \
    $W1 $NF1 $Wf [expr {[dict get $op id]*1e3}] [expr {[dict get $op gm]*1e3}] $wt [expr {$wt/2/$pi/1e9}] [expr {$cgs_tot*1e12}] [expr {$cin*1e12}]]
puts [format "Ls = Rs/wT = %.3f nH" [expr {$Ls*1e9}]]
puts [format "Lg = 1/(w0^2 Cin) - Ls = %.2f nH" [expr {$Lg*1e9}]]
puts [format "Mirror 1:%g, Iref = %.1f uA, Rref = (VDD - Vgs)/Iref = %.1f kohm" $ratio [expr {$iref*1e6}] [expr {$rref/1e3}]]
puts [format "Headroom: VDD - 2 Vdsat = %.2f V for the two stacked devices" [expr {$vdd - 2*[dict get $op vdsat]}]]

#!/usr/bin/env tclsh
# Lab 2 reference hand sizing (tclsh size.tcl). Inputs: the op-point bench
# labs/lab2/bench/nfet_op.spice, run at tt with WTOT=700 NF=70 LCH=0.15 JD=3.3 VDS=0.5
# (numbers pasted below as printed). Prints the hand values of the first
# reference (M1 700 um) and the parameters it used. Tolerance hand vs
# simulation: see handout.md.
# Issue 13: lna.sch was then re-tuned in simulation with the lab-4 tank network
# on its input (labs/lab4/bench/sys_sp.spice), the lab-1 diodes fixture
# (lna_sp.spice) and the package (lna_stab.spice, sys_stab.spice) as constraints,
# with the lossy spiral model (docs/spiral.md): M1 600 um (60 fingers), M2 300 um,
# Lg spiral_n2p5_w30_s2_d430, Ls spiral_n1p5_w30_s3_d225, Ld spiral_n3p5_w30_s2_d420,
# Co 12x12 MIM, Ro ~1 kohm; bias from a beta multiplier (constant gm) mirrored
# into MB (32 um in 2 fingers, 4 mirror units; MB:M1 = 32:600) under a replica
# cascode MBc (16 um, gate on vc) so that MB sees M1's Vds. The hand steps
# below remain the starting point.
set op {gm 4.648923e-02 cgs 3.628459e-13 cgg 4.539896e-13 id 2.310143e-03 vgs 0.6112717 vdsat 0.08007274}
set f0 2.7e9; set Rs 50.0; set vdd 1.2
set pi [expr {acos(-1)}]; set w0 [expr {2*$pi*$f0}]
proc fingers {wtot wf} { expr {int(round($wtot/$wf))} }
proc ls_from_wt {rs wt} { expr {$rs/$wt} }                     ;# Ker eq. (1): wT Ls = Rs
proc lg_from_resonance {w0 cgg ls} { expr {1.0/($w0*$w0*$cgg) - $ls} }
proc ld_from_resonance {w0 cd} { expr {1.0/($w0*$w0*$cd)} }
proc mirror_ratio {w1 wb} { expr {$w1/double($wb)} }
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
puts [format "Ls = Rs/wT = %.3f nH  (schematic: spiral_n1p5_w30_s3_d200, 0.548 nH)" [expr {$Ls*1e9}]]
puts [format "Lg = 1/(w0^2 Cin) - Ls = %.2f nH  (schematic: spiral_n2p5_w30_s2_d400, 3.53 nH, +15 %%: see step 2)" [expr {$Lg*1e9}]]
puts [format "Mirror 1:%g, Iref = %.1f uA, Rref = (VDD - Vgs)/Iref = %.1f kohm (schematic: xhigh_po 0p35 L=2.1)" $ratio [expr {$iref*1e6}] [expr {$rref/1e3}]]
puts [format "Headroom: VDD - 2 Vdsat = %.2f V for the two stacked devices" [expr {$vdd - 2*[dict get $op vdsat]}]]
puts "Cascode M2: nfet_01v8_lvt W=560 nf=56 (gate to vdd); Ld spiral_n2p5_w30_s2_d350 (2.77 nH) resonates the d node with no MIM; Co 16x16 MIM output match"

# Step 2 for Lg: the series-RLC formula treats the spiral as a pure inductor and the
# pad as a bare 50 ohm source. At 2.7 GHz neither holds: take the spiral's own model
# (L, R_ac, C across the turns, C to substrate split half/half) and the two 300 fF pad
# diodes, and compute the input network by hand (complex arithmetic, no simulator).
lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require silt
proc c+ {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc c* {a b} { lassign $a p q; lassign $b r s; list [expr {$p*$r-$q*$s}] [expr {$p*$s+$q*$r}] }
proc cinv {a} { lassign $a p q; set m [expr {$p*$p+$q*$q}]; list [expr {$p/$m}] [expr {-$q/$m}] }
proc par {a b} { cinv [c+ [cinv $a] [cinv $b]] }
proc zc {w c} { list 0.0 [expr {-1.0/($w*$c)}] }
set sp [::silt::spiral::figures spiral_n2p5_w30_s2_d400]
set Lgd [expr {[dict get $sp l_nh]*1e-9}]; set Rg [dict get $sp r_ac_ohm]
set Ct [expr {[dict get $sp c_turn_ff]*1e-15}]; set Csub2 [expr {[dict get $sp c_sub_ff]*0.5e-15}]
set Lsd 0.548e-9; set Cdiodes 600e-15
# series branch of the spiral: (R + jwL) || C_turn; its equivalent inductance at f0
set zlg [par [list $Rg [expr {$w0*$Lgd}]] [zc $w0 $Ct]]
set Leff [expr {[lindex $zlg 1]/$w0}]
# gate: Rin = gm Ls/Cin (Cgd's share of the gate current bypasses Ls), + 1/(jw Cin) + jw Ls; then the g-side substrate C, the spiral, the pad side
set zgate [list [expr {[dict get $op gm]*$Lsd/$cin}] [expr {$w0*$Lsd - 1.0/($w0*$cin)}]]
set zin [par [c+ $zlg [par $zgate [zc $w0 $Csub2]]] [zc $w0 [expr {$Cdiodes+$Csub2}]]]
set gam [c* [c+ $zin {-50.0 0}] [cinv [c+ $zin {50.0 0}]]]
set s11 [expr {20*log10(hypot([lindex $gam 0],[lindex $gam 1]))}]
puts [format "Lg step 2: spiral 3.53 nH with C_turn %.0f fF acts as %.2f nH at 2.7 GHz (R %.1f ohm)" \
    [expr {$Ct*1e15}] [expr {$Leff*1e9}] [lindex $zlg 0]]
puts [format "          gate Z %.1f %+.1fj ohm (simulated, Lg removed: 22.9 -60.4j)" {*}$zgate]
puts [format "          Zin with pad diodes %.0f fF + C_sub/2 %.0f fF each side = %.1f %+.1fj ohm, S11 %.1f dB (hand; simulated at 2.7 GHz: 41.3 +21.2j, -12.2 dB)" \
    [expr {$Cdiodes*1e15}] [expr {$Csub2*1e15}] [lindex $zin 0] [lindex $zin 1] $s11]

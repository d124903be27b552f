#!/usr/bin/env tclsh
# mksch.tcl -- write the lab-5 LVS schematic (xschem) from params.tcl, so
# that schematic and layout have one source of sizes.
#   tclsh labs/lab5/ref/mksch.tcl ?params.tcl? ?out.sch?
# Devices: kit symbols (sky130_fd_pr/...), the spiral by spiral.sym here.
# Pins: PAD VDD VSS NT LNA_G LNA_S LNA_D.
set here [file dirname [file normalize [info script]]]
set pf [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $here params.tcl]}]
set h [open $pf]; set t [read $h]; close $h
set c {}
foreach ln [split $t \n] { regsub {;?\s*#.*$} $ln {} ln; append c $ln \n }
set P [dict create {*}$c]
set top [dict get $P cell]
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $here $top.sch]}]
set L {}
lappend L "v {xschem version=3.4.5 file_version=1.2\n}" "G {}" "K {}" "V {}" "S {}" "E {}"
lappend L "T {$top: lab-5 input cell (Ker Fig. 3 network, RC clamp, LNA input device); written by mksch.tcl from params.tcl} -400 -600 0 0 0.3 0.3 {}"
set y -300
set k 0
foreach p {PAD VDD VSS NT LNA_G LNA_S LNA_D} {
    lappend L "C {iopin.sym} -400 [expr {-300 + 40*$k}] 0 0 {name=p$k lab=$p}"
    incr k
}
set x 0; set n 0
proc lab {x y net} { global L n; lappend L "C {lab_pin.sym} $x $y 0 0 {name=l[incr n] sig_type=std_logic lab=$net}" }
# two-pin vertical symbol: top pin (x, y-30), bottom (x, y+30); side pin (x-20, y)
proc dev2 {sym attrs top bot {side {}}} {
    global L x y
    lappend L "C {$sym} $x $y 0 0 {$attrs}"
    lab $x [expr {$y-30}] $top
    lab $x [expr {$y+30}] $bot
    if {$side ne ""} { lab [expr {$x-20}] $y $side }
    incr x 200
}
# MOS: D (x+20,y-30) for nfet, S (x+20,y-30) for pfet; G (x-20,y); B (x+20,y)
proc mos {sym attrs d g s b} {
    global L x y
    lappend L "C {$sym} $x $y 0 0 {$attrs}"
    if {[string match *pfet* $sym]} { lab [expr {$x+20}] [expr {$y-30}] $s; lab [expr {$x+20}] [expr {$y+30}] $d } \
    else { lab [expr {$x+20}] [expr {$y-30}] $d; lab [expr {$x+20}] [expr {$y+30}] $s }
    lab [expr {$x-20}] $y $g
    lab [expr {$x+20}] $y $b
    incr x 200
}
proc fmt {v} { return [string trimright [string trimright [format %.4f $v] 0] .] }
# diode.sym: top pin = cathode, bottom = anode
set d [dict get $P dp1]
set a [fmt [expr {[dict get $d nfing]*[dict get $d wf]*[dict get $d lf]}]]
set p [fmt [expr {[dict get $d nfing]*2*([dict get $d wf]+[dict get $d lf])}]]
dev2 sky130_fd_pr/diode.sym "name=D1 model=diode_pd2nw_05v5 area=$a perim=$p spiceprefix=X" VDD PAD
set d [dict get $P dn1]
set a [fmt [expr {[dict get $d nfing]*[dict get $d wf]*[dict get $d lf]}]]
set p [fmt [expr {[dict get $d nfing]*2*([dict get $d wf]+[dict get $d lf])}]]
set dm [expr {[dict exists $d type] && [dict get $d type] eq "mvndiode" ? "diode_pw2nd_11v0" : "diode_pw2nd_05v5"}]
dev2 sky130_fd_pr/diode.sym "name=D2 model=$dm area=$a perim=$p spiceprefix=X" PAD NT
# spiral: p1 top = NT, p2 bottom = VSS, sub = VSS (guard ring)
dev2 spiral.sym "name=L1 model=[dict get $P spiral] spiceprefix=X" NT VSS VSS
# tank MIM: c0 (top plate, met4) = VSS, c1 (met3 bottom) = NT
set m [dict get $P tank_mim]
dev2 sky130_fd_pr/cap_mim_m3_1.sym "name=C1 model=cap_mim_m3_1 W=[dict get $m w] L=[dict get $m l] MF=1 spiceprefix=X" VSS NT
# LNA input device
set l [dict get $P lna]
set W [fmt [expr {[dict get $l w]*[dict get $l nf]}]]
mos sky130_fd_pr/nfet_01v8_lvt.sym "name=M1 model=nfet_01v8_lvt L=[dict get $l l] W=$W nf=[dict get $l nf] mult=1 spiceprefix=X" LNA_D LNA_G LNA_S VSS
# clamp
set C [dict get $P clamp]
dev2 sky130_fd_pr/res_xhigh_po.sym "name=R1 W=0.35 L=[dict get $C r_l] model=res_xhigh_po_0p35 mult=1 spiceprefix=X" VDD rc VSS
set cw [dict get $C c_w]
dev2 sky130_fd_pr/cap_mim_m3_1.sym "name=C2 model=cap_mim_m3_1 W=$cw L=$cw MF=1 spiceprefix=X" rc VSS
set ip [dict get $C inv_p]
mos sky130_fd_pr/pfet_01v8.sym "name=M2 model=pfet_01v8 L=0.15 W=[fmt [expr {[dict get $ip w]*[dict get $ip nf]}]] nf=[dict get $ip nf] mult=1 spiceprefix=X" g rc VDD VDD
set in [dict get $C inv_n]
mos sky130_fd_pr/nfet_01v8.sym "name=M3 model=nfet_01v8 L=0.15 W=[fmt [expr {[dict get $in w]*[dict get $in nf]}]] nf=[dict get $in nf] mult=1 spiceprefix=X" g rc VSS VSS
set b [dict get $C big]
set bnf [expr {[dict get $b nf]*[dict get $b rows]*[dict get [dict merge {cols 1} $b] cols]}]
mos sky130_fd_pr/nfet_01v8.sym "name=M4 model=nfet_01v8 L=0.15 W=[fmt [expr {[dict get $b w]*$bnf}]] nf=$bnf mult=1 spiceprefix=X" VDD g VSS VSS
set h [open $out w]; puts $h [join $L \n]; close $h
puts $out

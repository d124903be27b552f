#!/usr/bin/env tclsh
# mksch.tcl -- write the lab-7 mixer schematic (xschem) from params.tcl, so
# that schematic and layout have one source of sizes.
#   tclsh labs/lab7/ref/mksch.tcl ?params.tcl? ?out.sch?
# Pins (the benches' order): rf lop lon ifp ifn ib vdd vss.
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
lappend L "T {$top: lab-7 single-balanced active mixer (written by mksch.tcl from params.tcl)} -400 -600 0 0 0.3 0.3 {}"
set k 0
foreach p {rf lop lon ifp ifn ib vdd vss} {
    lappend L "C {iopin.sym} -400 [expr {-300 + 40*$k}] 0 0 {name=p$k lab=$p}"
    incr k
}
set x 0; set y 0; set n 0
proc lab {x y net} { global L n; lappend L "C {lab_pin.sym} $x $y 0 0 {name=l[incr n] sig_type=std_logic lab=$net}" }
# two-pin vertical symbol: top pin (x, y-30), bottom (x, y+30); side pin (x-20, y) for resistor bodies
proc dev2 {sym attrs top bot {side {}}} {
    global L x y
    lappend L "C {$sym} $x $y 0 0 {$attrs}"
    lab $x [expr {$y-30}] $top
    lab $x [expr {$y+30}] $bot
    if {$side ne ""} { lab [expr {$x-20}] $y $side }
    incr x 200
}
proc mos {attrs d g s b} {
    global L x y
    lappend L "C {sky130_fd_pr/nfet_01v8_lvt.sym} $x $y 0 0 {$attrs}"
    lab [expr {$x+20}] [expr {$y-30}] $d
    lab [expr {$x+20}] [expr {$y+30}] $s
    lab [expr {$x-20}] $y $g
    lab [expr {$x+20}] $y $b
    incr x 200
}
proc mattrs {name d} {
    set w [expr {[dict get $d w]*[dict get $d nf]}]
    return "name=$name\nL=[dict get $d l]\nW=$w\nnf=[dict get $d nf]\nmult=1\nad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\nas=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\nnrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=nfet_01v8_lvt\nspiceprefix=X"
}
mos [mattrs Mb [dict get $P mb]] ib ib vss vss
mos [mattrs M1 [dict get $P m1]] t g vss vss
mos [mattrs M2 [dict get $P msw]] ifp lop t vss
mos [mattrs M3 [dict get $P msw]] ifn lon t vss
set x 0; set y 400
set rl [dict get $P rl l]
dev2 sky130_fd_pr/res_high_po_2p85.sym "name=RL1 L=$rl model=res_high_po_2p85 spiceprefix=X mult=1" vdd ifp vss
dev2 sky130_fd_pr/res_high_po_2p85.sym "name=RL2 L=$rl model=res_high_po_2p85 spiceprefix=X mult=1" vdd ifn vss
for {set i 1} {$i <= [dict get $P rt n]} {incr i} {
    dev2 sky130_fd_pr/res_high_po_5p73.sym "name=Rt$i L=[dict get $P rt l] model=res_high_po_5p73 spiceprefix=X mult=1" rf vss vss
}
dev2 sky130_fd_pr/res_xhigh_po_0p35.sym "name=Rb L=[dict get $P rb l] model=res_xhigh_po_0p35 spiceprefix=X mult=1" g ib vss
set ci [dict get $P cin]; set cl [dict get $P cl]
# cap_mim_m3_1.sym: top pin c0 = met4 plate, bottom pin c1 = met3 plate
dev2 sky130_fd_pr/cap_mim_m3_1.sym "name=Cin model=cap_mim_m3_1 W=[dict get $ci w] L=[dict get $ci l] MF=1 spiceprefix=X" g rf
dev2 sky130_fd_pr/cap_mim_m3_1.sym "name=CL model=cap_mim_m3_1 W=[dict get $cl w] L=[dict get $cl l] MF=1 spiceprefix=X" ifn ifp
set h [open $out w]; puts $h [join $L \n]; close $h
puts "wrote $out"

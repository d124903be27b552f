# lab5.test -- lab 5: layout rule checks on hand-written .mag cases and the
# netlist post-processing of the flow (labs/lab5/flow.tcl). The full flow,
# the reference, the faults and the cases (starter, broken, spiral_short)
# are graded by tests/labs.test through tests/cases/lab5/expect.tcl.
source [file join [file dirname [info script]] common.tcl]
source [file join $::silt_root lib silt layout.tcl]
source [file join $::silt_root labs lab5 flow.tcl]
set case [file join $::silt_root tests cases lab5 top.mag]
proc chk {name} {
    foreach c [::silt::layout::check_all $::case] {
        if {[dict get $c name] eq $name} { return [list [dict get $c value] [dict get $c verdict]] }
    }
}
test lab5-1.1 {bbox reads the subcell with its own magscale} {
    ::silt::layout::bbox $case
} {-10.000 -36.200 86.200 36.200}
test lab5-1.2 {ring to outermost source: 0.4 um both sides} {chk ring_dist} {0.400 PASS}
test lab5-1.3 {spiral gap 10 um is inside 2..20} {chk spiral_gap} {10.000 PASS}
test lab5-1.4 {spiral ring cut 4 um in psd (li and met1 absent: no loop)} {chk spiral_cut} {4.000 PASS}
test lab5-1.5 {Dn1 5 um inside the DNW} -constraints pdk -body {chk dnw_dn1} -result {5.000 PASS}
test lab5-1.6 {diode width: 1.33 A on 40 um of ndiode perimeter} {chk diode_width_dn1} {33.25 FAIL}
test lab5-2.1 {diode units: Magic's 1e12/1e6 scaled back} {
    ::lab5::diode_units "X1 a b sky130_fd_pr__diode_pw2nd_05v5 perim=4.2e+07 area=6.8e+13"
} {X1 a b sky130_fd_pr__diode_pw2nd_05v5 perim=42 area=68}
test lab5-2.2 {parallel identical fingers merge into m=N} {
    ::lab5::merge_parallel "X0 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15\nX1 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15\nX2 s g d b sky130_fd_pr__nfet_01v8 w=5 l=0.15"
} "X0 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2\nX2 s g d b sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=1"
test lab5-2.3 {DNW junctions from the .mag: no n-well ring, the whole DNW is p-well} {
    set out {}
    foreach j [::silt::layout::dnw_junctions $case] { lappend out [dict get $j kind] [dict get $j area] [dict get $j perim] }
    set out
} {ps2dn 400.0 80.0 pw2dn 400.0 80.0}
# ---- wiring R and pulse current density (lib/silt/layout.tcl Part 3)
test lab5-3.1 {kit metal data read from the Magic tech file} -constraints pdk -body {
    set k [::silt::layout::kit_metal]
    list [dict get $k rs m3] [dict get $k thk m3] [dict get $k rs m5] [lindex [dict get $k via 4] 0] [lrange [dict get $k via 1] 1 end]
} -result {0.047 0.845 0.029 0.38 {55 150 170}}
test lab5-3.2 {pulse limit per metal: 100 K adiabatic over the 106.7 ns pulse} -constraints pdk -body {
    lmap m {m1 m3 m5} { format %.0f [expr {[::silt::layout::metal_limit_a_per_um $m]*1e3}] }
} -result {74 186 288}
test lab5-3.3 {square counting: 100 x 10 um met3+met4, h; the same as dist; via stack} -constraints pdk -body {
    list [format %.4f [::silt::layout::route_r {wire N a b {m3 m4} 0 0 100 10 h 1 end}]] \
         [format %.4f [::silt::layout::route_r {wire N a b {m3 m4} 0 0 100 10 h 1 dist}]] \
         [format %.5f [::silt::layout::route_r {via N a b 4 5 0 0 10 10 1}]]
} -result {0.2350 0.0783 0.01056}
test lab5-3.4 {R between two nodes of a resistor network; open when apart} {
    list [::silt::layout::r_between {{x a b 1.0} {x b c 2.0} {x a c 3.0}} a c] \
         [::silt::layout::r_between {{x a b 1.0} {x c d 1.0}} a d]
} {1.5 open}
proc esdchk {R routes} {
    set c [::silt::layout::check_esd_metal $R $routes]
    list [dict get $c value] [dict get $c verdict]
}
test lab5-3.5 {esd_metal: a 3 um met3 strap with the whole pulse fails, 8 um passes} -constraints pdk -body {
    list [esdchk {{metal3 0 0 100 3 top}} {{wire VDD a b {m3} 0 0 100 3 h 1.0 end}}] \
         [esdchk {{metal3 0 0 100 8 top}} {{wire VDD a b {m3} 0 0 100 8 h 1.0 end}}]
} -result {{2.389 FAIL} {0.896 PASS}}
test lab5-3.6 {esd_metal: a recorded shape that is not drawn fails; no records fails} -constraints pdk -body {
    list [lindex [esdchk {{metal3 0 0 50 8 top}} {{wire VDD a b {m3} 0 0 100 8 h 1.0 end}}] 1] \
         [esdchk {{metal3 0 0 50 8 top}} {}]
} -result {FAIL {{} FAIL}}
test lab5-3.7 {extracted C in one order whatever order Magic wrote it} {
    set a ".subckt x A B C\nX1 A B m\nC0 B A 1f\nC1 C A 2f\n.ends"
    set b ".subckt x A B C\nX1 A B m\nC0 C A 2f\nC1 A B 1f\n.ends"
    expr {[::lab5::sort_caps $a] eq [::lab5::sort_caps $b]}
} 1
test lab5-3.8 {wire R in the netlist: terminals moved to route nodes, resistors added} -constraints pdk -body {
    set d [makeDirectory wr]
    file mkdir $d/mag
    ::lab5::writef $d/mag/routes.tcl [join {
        {wire PAD PAD PAD_d {m3} 0 0 100 10 h 1.0 end}
        {attach sky130_fd_pr__diode_pd2nw_05v5 {} {PAD PAD_d}}
        {path pad_to_d PAD PAD PAD_d}
    } \n]
    set t [::lab5::wire_r ".subckt top PAD VDD\nX1 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=40\nC1 PAD VDD 1f\n.ends" top $d]
    list [lindex [split $t \n] 1] [lindex [split $t \n] 4] [regexp -line {^r_pad_to_d_ohm = 0.4700} [::lab5::readf $d/wire_r.txt]]
} -result {{X1 PAD_d VDD sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=40} {Rw1 PAD PAD_d 0.47} 1}
test lab5-3.9 {wire R: a terminal moved to a node no route reaches is an error} -constraints pdk -body {
    set d [makeDirectory wr2]
    file mkdir $d/mag
    ::lab5::writef $d/mag/routes.tcl [join {
        {wire PAD PAD PAD_d {m3} 0 0 100 10 h 1.0 end}
        {attach sky130_fd_pr__diode_pd2nw_05v5 {} {PAD PAD_x}}
    } \n]
    catch {::lab5::wire_r ".subckt top PAD VDD\nX1 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=100\n.ends" top $d} e
    set e
} -result {wire_r: not connected to the pin: PAD_x (no route)}

# ---- finger census beside netgen (flow.tcl fingers): netgen merges fingers
# and compares the total W only, so 28 x 25 um passes it where 70 x 10 um is drawn
test lab5-4.1 {fingers: layout lines per finger (m= counted), schematic W/nf x m} {
    list [::lab5::fingers "X1 d g s b sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15\nX2 s g d b sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=3"] \
         [::lab5::fingers "XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=700 nf=70 m=2"]
} {{{sky130_fd_pr__nfet_01v8_lvt 0.15} {10 4}} {{sky130_fd_pr__nfet_01v8_lvt 0.15} {10 140}}}
test lab5-4.2 {fingers_diff: same census is empty; same total W with other fingers is caught} {
    set sch "XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=700 nf=70 m=1"
    list [::lab5::fingers_diff "X1 d g s b sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=70" $sch] \
         [::lab5::fingers_diff "X1 d g s b sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 m=28" $sch]
} {{} {sky130_fd_pr__nfet_01v8_lvt L=0.15: layout {finger_w count} 25 28, schematic 10 70}}
test lab5-4.3 {fingers_diff: another L or a model missing on one side is caught} {
    set sch "XM1 d g s b sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2"
    list [expr {[::lab5::fingers_diff "X1 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=2" $sch] ne ""}] \
         [expr {[::lab5::fingers_diff "" $sch] ne ""}]
} {1 1}

cleanupTests

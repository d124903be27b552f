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
cleanupTests

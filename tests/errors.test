# Bad submissions get one clear line and a non-zero exit, and the student's
# folder is never changed (lab 2 as the example lab).
source [file join [file dirname [info script]] common.tcl]
testConstraint lab2 [file exists [file join $::silt_root labs lab2 lab.tcl]]
set ::cases [file join $::silt_root tests cases lab2]

proc snapshot {dir} {
    set out {}
    foreach f [::silt::util::files_below $dir] {
        lappend out $f [file size [file join $dir $f]] [file mtime [file join $dir $f]] [::silt::util::readfile [file join $dir $f]]
    }
    return $out
}

test err-1.1 {a folder that does not exist} -constraints lab2 -body {
    silt grade 2 /no/such/folder
} -result {2 {} {silt grade: no such folder: /no/such/folder}}
test err-1.2 {a folder without the lab's schematic} -constraints lab2 -body {
    set d [tmpdir err12]
    ::silt::util::writefile [file join $d notes.txt] "hello"
    silt grade 2 $d
} -result [list 2 {} "silt grade: missing [file join $::env(SILT_BUILD) tmp err12 lna.sch] (lab 2 needs: lna.sch)"]
test err-1.3 {a schematic with ngspice control code is refused before anything runs} -constraints {lab2 xschem pdk} -body {
    file delete -force /tmp/silt_hostile_was_here
    set r [silt grade 2 [::silt::lab::case 2 [file join $::cases hostile]]]
    list [lindex $r 0] [lindex $r 2] [file exists /tmp/silt_hostile_was_here]
} -result {1 {silt grade: netlist line 40: '.control' is not allowed in a cell netlist (benches own analyses and includes)} 0}
test err-1.4 {a floating net is named instead of a singular-matrix timeout} -constraints {lab2 xschem pdk} -body {
    silt grade 2 [::silt::lab::case 2 [file join $::cases floating]]
} -result {1 {} {silt grade: floating net 'net1' in lna: only XLd connects to it (unconnected pin in the schematic?)}}
test err-1.5 {a file that is not a schematic} -constraints {lab2 xschem pdk} -body {
    set d [tmpdir err15]
    ::silt::util::writefile [file join $d lna.sch] "this is not xschem\n"
    set r [silt grade 2 $d]
    list [lindex $r 0] [llength [split [lindex $r 2] \n]] [string match "silt grade: *lna*" [lindex $r 2]]
} -result {1 1 1}
test err-1.6 {grading never changes the student's files} -constraints {lab2 xschem pdk ngspice} -body {
    set d [tmpdir err16]
    file copy [file join $::silt_root labs lab2 starter lna.sch] $d
    set before [snapshot $d]
    silt grade 2 $d
    expr {[snapshot $d] eq $before}
} -result 1
test err-1.7 {a schematic whose pin is misnamed} -constraints {lab2 xschem pdk} -body {
    silt grade 2 [::silt::lab::case 2 [file join $::cases pin_renamed]]
} -result {1 {} {silt grade: lna.sch pins are {in rfout vdd vss}; the lab needs {in out vdd vss} (missing: out) (unknown: rfout)}}
test err-1.8 {the input device renamed: the op bench could not find it} -constraints {lab2 xschem pdk} -body {
    set d [tmpdir err18]
    set sch [::silt::util::readfile [file join $::silt_root labs lab2 ref lna.sch]]
    ::silt::util::writefile [file join $d lna.sch] [string map [list "name=M1\n" "name=MIN\n"] $sch]
    silt grade 2 $d
} -result {1 {} {silt grade: lna.sch needs a device named M1 (nfet_01v8_lvt): the benches read its operating point by that name}}
test bare-2.2 {pins on no device but a capacitor; the wrapper instance does not count} -body {
    set f [file join [tmpdir bare22] n.spice]
    ::silt::util::writefile $f ".subckt w PAD VSS NT\nXc VSS PAD NT top\n.ends w\n.subckt top VSS PAD NT\nC1 PAD VSS 1f\nXD1 VSS NT\n+ sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4\n.ends top\n"
    list [::silt::lab::bare_pins $f {PAD VSS NT} top] [::silt::lab::bare_pins $f {PAD VSS NT}]
} -result {PAD {}}
test float-2.1 {floating-net finder: only single-pin non-port nets} -body {
    set f [file join [tmpdir fl21] n.spice]
    ::silt::util::writefile $f ".subckt top a b\nXM1 a g net1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\nR1 g vss 1k\nXL1 net2 b vss spiral_n1p5_w10_s2_d100\n+ m=1\n.ends\n"
    ::silt::lab::floating $f
} -result {{top net1 XM1} {top net2 XL1}}

cleanupTests

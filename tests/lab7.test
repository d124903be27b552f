# lab7.test -- lab 7: the noise-figure method of bench/mix_nf.spice on an
# ideal-switch mixer whose answer is known (bench/nf_validate.spice, no PDK,
# ~0.3 s), and the bench templates' contract. The reference, the faults and
# the cases are graded by tests/labs.test through tests/cases/lab7/expect.tcl.
source [file join [file dirname [info script]] common.tcl]

proc validate {} {
    set d [tmpdir lab7-nfval]
    file copy -force [file join $::silt_root labs lab7 bench nf_validate.spice] $d
    set here [pwd]; cd $d
    catch {exec ngspice -b nf_validate.spice 2>@1} log
    cd $here
    set res {}
    if {[regexp {SILT-BEGIN\n(.*?)SILT-END} $log -> body]} {
        foreach {- k v} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)} $body] { dict set res $k $v }
    }
    return $res
}
set pi [expr {acos(-1)}]
test lab7-1.1 {NF method: ideal commutator into a 50 ohm load gives pi^2/2 (6.933 dB) within 0.05 dB} -constraints ngspice -body {
    set v [validate]
    set want [expr {10*log10($pi*$pi/2)}]
    expr {[dict exists $v nf_a_db] && abs([dict get $v nf_a_db] - $want) < 0.05 ? "ok" : "got $v, want nf_a_db $want"}
} -result ok
test lab7-1.2 {NF method: ideal commutator into an open load gives pi^2/4 (3.922 dB) within 0.05 dB} -constraints ngspice -body {
    set v [validate]
    set want [expr {10*log10($pi*$pi/4)}]
    expr {[dict exists $v nf_b_db] && abs([dict get $v nf_b_db] - $want) < 0.05 ? "ok" : "got $v, want nf_b_db $want"}
} -result ok
test lab7-1.3 {conversion gain of the ideal commutator from the Hann FFT: 1/pi within 1 %} -constraints ngspice -body {
    set v [validate]
    expr {[dict exists $v gc_a] && abs([dict get $v gc_a]*$pi - 1.0) < 0.01 ? "ok" : "got $v"}
} -result ok
test lab7-2.1 {every lab-7 bench prints between the markers and uses only known placeholders} -body {
    set desc [::silt::lab::load 7]
    set bad {}
    dict for {b d} [dict get $desc benches] {
        set t [::silt::util::readfile [file join $::silt_root labs lab7 [dict get $d template]]]
        if {![string match *SILT-BEGIN*SILT-END* $t]} { lappend bad "$b: no markers" }
        foreach {- n} [regexp -all -inline {\{\{([A-Z0-9_]+)\}\}} $t] {
            if {$n ni {LIB CORNER DUT RUNDIR} && ![dict exists $desc params $n]} { lappend bad "$b: {{$n}}" }
        }
    }
    set bad
} -result {}
cleanupTests

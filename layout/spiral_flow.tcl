#!/usr/bin/env tclsh
# spiral_flow.tcl -- one command from a spiral name to model figures, layout,
# DRC, LVS and RC-extraction check.
#   tclsh layout/spiral_flow.tcl ?name? ?-nopex?
#   default name: spiral_n4p5_w10_s2_d232 (4.5 turns, ~5.9 nH: the 4.5-turn
#   row of refs/000 Table I)
# Output: build/spiral/<name>/ (gds, mag, ext, netlists, logs, summary.txt).
# Exit status 0 only if DRC = 0, LVS matches without property errors, the
# model bench ran, and (unless -nopex) extracted R is within 5% of model R_dc.
#
# Procs (also used by tests/spiral.test):
#   flow::layout NAME DIR ?opts?  -> dict drc, drc_log_ok, spice (extracted)
#   flow::lvs LAYSPICE REFNAME DIR ?lvsname? -> dict match, property_errors, out
#   flow::bench NAME DIR          -> dict l_nh q fsr_ghz (ngspice, sim view)
#   flow::pex NAME DIR            -> dict r_sim_ohm r_tech_ohm c_sub_ff

set ::silt_root [file normalize [file join [file dirname [info script]] ..]]
if {![namespace exists ::silt::spiral]} { source $::silt_root/lib/silt/spiral.tcl }
if {![namespace exists ::silt::util]} { source $::silt_root/lib/silt/util.tcl }
if {![namespace exists ::silt::kit]} { source $::silt_root/lib/silt/kit.tcl }

namespace eval flow {
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set ::env(PDK_ROOT) $pdk
}

proc flow::run_magic {dir script} {
    variable pdk
    set f [file join $dir magic_run.tcl]
    set fh [open $f w]; puts $fh $script; puts $fh "quit -noprompt"; close $fh
    set log [file join $dir magic.log]
    catch {exec magic -dnull -noconsole -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc $f > $log < /dev/null 2>@1}
    set fh [open $log]; set txt [read $fh]; close $fh
    return $txt
}

# layout: draw, DRC (full), write GDS/mag, extract. Trust the artefacts.
proc flow::layout {nm dir args} {
    file mkdir $dir
    foreach ext {gds mag ext spice} { file delete -force [file join $dir $nm.$ext] }
    set gen [file join $::silt_root layout spiral_gen.tcl]
    set txt [run_magic $dir [join [list \
        "source $gen" \
        "spiral_draw $nm $args" \
        "puts \"SILT_DRC_COUNT \[spiral_drc\]\"" \
        "puts \"SILT_DRC_WHY \[spiral_drc_why\]\"" \
        "spiral_write $dir" \
        "spiral_extract $dir"] \n]]
    set drc -1
    regexp {SILT_DRC_COUNT (\d+)} $txt -> drc
    # a run where a subcell failed to load still reports 0 (toolchain notes)
    set bad [regexp -all -nocase -line {^.*(failed to load|cannot find|could not|couldn't read|not found).*$} $txt]
    set out [dict create drc $drc drc_log_ok [expr {$bad == 0}] log [file join $dir magic.log]]
    set sp [file join $dir $nm.spice]
    dict set out spice [expr {[file exists $sp] ? $sp : ""}]
    dict set out gds [expr {[file exists [file join $dir $nm.gds]] ? [file join $dir $nm.gds] : ""}]
    if {$sp ne "" && [file exists $sp]} {
        set fh [open $sp]; set s [read $fh]; close $fh
        if {[regexp {sky130_fd_pr__res_generic_m5\s+w=(\S+)\s+l=(\S+)} $s -> w l]} {
            dict set out ext_w [_spnum $w]; dict set out ext_l [_spnum $l]
        }
    }
    return $out
}

proc flow::_spnum {v} {
    set m {k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp {^([-0-9.eE+]+)([kmunpf]?)$} $v -> a s]} {
        return [expr {$s eq "" ? double($a) : $a*[dict get $m $s]}]
    }
    return $v
}

# lvs: extracted layout against the Tcl-written LVS view of REFNAME
# (cell names may differ: the reference subckt is renamed to the layout cell).
proc flow::lvs {layspice refname dir {laycell ""}} {
    if {$laycell eq ""} { set laycell [file rootname [file tail $layspice]] }
    set ref [file join $dir ref_$refname.spice]
    set txt [::silt::spiral::subckt $refname -lvs]
    set txt [regsub -all "\\m$refname\\M" $txt $laycell]
    set fh [open $ref w]; puts -nonewline $fh $txt; close $fh
    set out [file join $dir lvs_$refname.out]
    file delete -force $out
    set setup [file join $::silt_root lvs spiral_setup.tcl]
    catch {exec netgen -batch lvs "$layspice $laycell" "$ref $laycell" $setup $out > [file join $dir lvs_$refname.log] < /dev/null 2>@1}
    if {![file exists $out]} { return [dict create match 0 property_errors -1 out ""] }
    set fh [open $out]; set s [read $fh]; close $fh
    set match [regexp {Final result: Circuits match uniquely\.} $s]
    set perr [regexp {Property errors were found} $s]
    return [dict create match $match property_errors $perr out $out \
                ok [expr {$match && !$perr}]]
}

proc flow::ngspice {dir deck} {
    variable pdk
    # the kit's spinit and one thread, as the grader's runs (bench::prepare):
    # two OpenMP threads per ngspice spin against the other tests on 2 cores
    set fh [open $pdk/sky130A/libs.tech/ngspice/spinit]; set init [read $fh]; close $fh
    set fh [open [file join $dir .spiceinit] w]; puts $fh "$init\nset num_threads=1"; close $fh
    set f [file join $dir [lindex $deck 0]]
    # the kit's model library read one section at a time (lib/silt/kit.tcl)
    set fh [open $f w]; puts $fh [::silt::kit::one_section [lindex $deck 1] $dir]; close $fh
    set here [pwd]; cd $dir
    # jemalloc, as the grader's runs (::silt::util::preload)
    catch {exec env {*}[::silt::util::preload env] ngspice -b [file tail $f] < /dev/null 2>@1} txt
    cd $here
    set fh [open [file rootname $f].log w]; puts $fh $txt; close $fh
    set res {}
    if {[regexp {SILT-BEGIN(.*)SILT-END} $txt -> body]} {
        foreach line [split $body \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> k v]} { dict set res $k $v }
        }
    }
    return $res
}

# bench: the sim-view subckt in ngspice; p2 and sub grounded, Y11 at p1.
proc flow::bench {nm dir {f 2.7e9}} {
    variable pdk
    file mkdir $dir
    set deck "* spiral Q / self-resonance bench for $nm
.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
[::silt::spiral::subckt $nm]
X1 p1 0 0 $nm
V1 p1 0 dc 0 ac 1
.control
ac lin 2000 10e6 40e9
let y = -i(v1)
let q = -imag(y)/real(y)
let lh = -1/(imag(y)*2*pi*frequency)
meas ac q_f find q at=$f
meas ac l_f find lh at=$f
meas ac fsr when q=0 cross=1
let fsr_ghz = fsr/1e9
let l_nh = l_f*1e9
echo SILT-BEGIN
print q_f l_nh fsr_ghz
echo SILT-END
.endc
.end"
    set r [ngspice $dir [list bench_$nm.spice $deck]]
    set out {}
    foreach {k kk} {q_f q l_nh l_nh fsr_ghz fsr_ghz} {
        if {[dict exists $r $k]} { dict set out $kk [dict get $r $k] }
    }
    return $out
}

# pex: klayout-pex 2.5D RC of the generated layout. kpex turns the rm5
# track into a res_generic_m5 device and then gives the track itself no
# capacitance (measured: 2 fF at p1 for a 3200 um track), so the extraction
# runs on a copy of the GDS without the met5 resistor-ID layer (72/13):
# the same metal, extracted as wire (R by squares) with all its C.
# R(p1->p2) at DC and C to ground (p1, p2 tied by the track) by ngspice.
proc flow::pex {nm dir gds} {
    variable pdk
    set venv [file join $::silt_root build venv-pex bin]
    set kpex [file join $venv kpex]
    if {![file executable $kpex]} { error "kpex not found: run setup/pex.sh" }
    set wgds [file join $dir ${nm}_wire.gds]
    exec [file join $venv python] -c "import klayout.db as db
ly=db.Layout(); ly.read('$gds')
li=ly.find_layer(72,13)
if li is not None: ly.clear_layer(li)
ly.write('$wgds')" < /dev/null 2>@1
    set pd [file join $dir pex]
    file delete -force $pd
    set ::env(PDK) sky130A
    catch {exec $kpex extract --gds $wgds --2.5D --mode RC --out-dir $pd > [file join $dir pex.log] < /dev/null 2>@1}
    set nl [lindex [glob -nocomplain $pd/*/*_k25d_pex_netlist.spice] 0]
    if {$nl eq ""} { error "kpex produced no netlist (see $dir/pex.log)" }
    set fh [open $nl]; set s [read $fh]; close $fh
    regexp {\.SUBCKT\s+(\S+)\s+([^\n]+)} $s -> cell pins
    set npins [llength $pins]
    set ip1 [lsearch $pins p1]; set ip2 [lsearch $pins p2]
    set n1 {}; set n2 {}
    for {set i 0} {$i < $npins} {incr i} {
        lappend n1 [expr {$i == $ip1 ? "p1" : "0"}]
        lappend n2 [expr {$i == $ip1 ? "a2" : ($i == $ip2 ? "b2" : "0")}]
    }
    set deck "* pex R and C of $nm
.include $nl
X1 $n1 $cell
I1 0 p1 dc 1
X2 $n2 $cell
V2 a2 0 dc 0 ac 1
.control
echo SILT-BEGIN
op
print v(p1)
ac lin 1 1e6 1e6
let c_ff = imag(-i(v2))/(2*pi*1e6)*1e15
print c_ff
echo SILT-END
.endc
.end"
    set r [ngspice $dir [list pex_$nm.spice $deck]]
    set out [dict create netlist $nl]
    if {[dict exists $r v]} { dict set out r_ohm [dict get $r v] }
    regexp {v\(p1\)\s*=\s*(\S+)} [_log $dir pex_$nm.log] -> rr
    if {[info exists rr]} { dict set out r_ohm $rr }
    if {[dict exists $r c_ff]} { dict set out c_ff [dict get $r c_ff] }
    # split of the capacitance by node pair, from the netlist
    set cs {}
    foreach line [split $s \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} {
            regsub {\..*} $a {} a; regsub {\..*} $b {} b
            set k [lsort [list $a $b]]
            set old [expr {[dict exists $cs $k] ? [dict get $cs $k] : 0.0}]
            dict set cs $k [expr {$old + [_spnum [string trimright [string tolower $v] f]]}]
        }
    }
    dict set out c_pairs $cs
    return $out
}

proc flow::_log {dir f} {
    set fh [open [file join $dir $f]]; set t [read $fh]; close $fh; return $t
}

proc flow::main {argv} {
    set nm spiral_n4p5_w10_s2_d232
    set dopex 1
    foreach a $argv {
        if {$a eq "-nopex"} { set dopex 0 } else { set nm $a }
    }
    if {[catch {::silt::spiral::parse $nm} e]} { puts stderr $e; return 2 }
    set dir [file join $::silt_root build spiral $nm]
    file mkdir $dir
    set ok 1
    set fg [::silt::spiral::figures $nm]
    set lines {}
    lappend lines "spiral $nm  (turns [dict get [::silt::spiral::parse $nm] turns], din [format %.1f [dict get $fg din_um]] um)"
    lappend lines [format "model   L = %.3f nH (current sheet); modified Wheeler %.3f nH (%+.1f%%), monomial %.3f nH (%+.1f%%)" \
        [dict get $fg l_nh] [dict get $fg l_wheeler_nh] [expr {100*([dict get $fg l_wheeler_nh]/[dict get $fg l_nh]-1)}] \
        [dict get $fg l_monomial_nh] [expr {100*([dict get $fg l_monomial_nh]/[dict get $fg l_nh]-1)}]]
    lappend lines [format "model   R_dc = %.3f ohm (met5 %.3f + met4 %.3f + via4 %.3f), R_ac(2.7 GHz) = %.3f ohm (skin depth %.2f um, met5 x%.3f)" \
        [dict get $fg r_dc_ohm] [dict get $fg r_m5_dc_ohm] [dict get $fg r_m4_dc_ohm] [dict get $fg r_via_dc_ohm] \
        [dict get $fg r_ac_ohm] [dict get $fg skin_depth_m5_um] [dict get $fg skin_m5]]
    lappend lines [format "model   C_sub = %.1f fF, C_turn = %.1f fF, Q(2.7 GHz) = %.2f, f_SR = %.2f GHz" \
        [dict get $fg c_sub_ff] [dict get $fg c_turn_ff] [dict get $fg q] [dict get $fg fsr_ghz]]
    set b [bench $nm $dir]
    if {[dict exists $b q] && [dict exists $b fsr_ghz]} {
        lappend lines [format "ngspice sim view: effective L = -1/(w Im Y11) at 2.7 GHz = %.3f nH, Q(2.7 GHz) = %.2f, f_SR = %.2f GHz" \
            [dict get $b l_nh] [dict get $b q] [dict get $b fsr_ghz]]
    } else { lappend lines "ngspice bench FAILED (see $dir/bench_$nm.log)"; set ok 0 }
    set lay [layout $nm $dir]
    lappend lines "DRC     drc(full) errors = [dict get $lay drc], log clean (no cell failed to load) = [dict get $lay drc_log_ok]"
    if {[dict get $lay drc] != 0 || ![dict get $lay drc_log_ok]} { set ok 0 }
    if {[dict get $lay spice] eq ""} {
        lappend lines "EXTRACT FAILED"; set ok 0
    } else {
        set l [lvs [dict get $lay spice] $nm $dir]
        set g [::silt::spiral::geom $nm]
        lappend lines [format "LVS     %s: extracted res_generic_m5 w=%s l=%s vs model w=%s l=%.2f (tolerance 1%%)" \
            [expr {[dict get $l ok] ? "MATCH" : "FAIL (match=[dict get $l match], property errors=[dict get $l property_errors])"}] \
            [dict get $lay ext_w] [dict get $lay ext_l] [dict get $g w] [dict get $g l_res]]
        if {![dict get $l ok]} { set ok 0 }
    }
    if {$dopex} {
        if {[catch {pex $nm $dir [dict get $lay gds]} p]} {
            lappend lines "PEX     FAILED: $p"; set ok 0
        } else {
            set rt [dict get $p r_ohm]; set rdc [dict get $fg r_dc_ohm]
            set d [expr {100.0*($rt/$rdc - 1)}]
            lappend lines [format "PEX     kpex 2.5D RC: R(p1-p2) = %.3f ohm (%+.1f%% vs model R_dc %.3f, limit 5%%); C to ground/ring = %.1f fF (model C_sub %.1f fF)" \
                $rt $d $rdc [dict get $p c_ff] [dict get $fg c_sub_ff]]
            set cp {}
            dict for {k v} [dict get $p c_pairs] { lappend cp "[join $k -] [format %.1f $v]" }
            lappend lines "PEX     C by node pair (fF): [join $cp {, }]"
            if {abs($d) > 5} { set ok 0 }
        }
    }
    lappend lines "RESULT  [expr {$ok ? "PASS" : "FAIL"}]"
    set fh [open [file join $dir summary.txt] w]; puts $fh [join $lines \n]; close $fh
    puts [join $lines \n]
    return [expr {$ok ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [flow::main $::argv]
}

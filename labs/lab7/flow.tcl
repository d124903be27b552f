#!/usr/bin/env tclsh
# flow.tcl -- lab 7 layout flow: the mixer core drawn in Magic from
# params.tcl by cell.tcl, full DRC, LVS (netgen against the xschem
# schematic), capacitance extraction, and the netlist the benches run on.
# Same shape as labs/lab5/flow.tcl, whose procs it calls (::lab5::magic,
# ::lab5::drc, ::lab5::schematic, ::lab5::lvs, ::lab5::diode_units,
# ::lab5::merge_parallel, ::lab5::png); nothing of lab 5 is changed.
#
# Grader code (labs/lab7/lab.tcl: flow {script flow.tcl proc ::lab7::run
# bench mix_layout}): `::lab7::run -layout SRC -out DIR` on a COPY of a
# submission (params.tcl cell.tcl mixer7.sch). Result: dict with dut, log,
# measures {drc_errors lvs_fail}.
#
# dut.spice holds: the extracted mixer7 (Magic C extraction; no series R:
# extresist segfaults in this Magic build, and the wiring R of this cell is
# estimated by square counting in docs/milestone7.md), the wrapper `mixer`
# with the benches' pin order, and the lab-2 reference LNA `lna` (xschem
# netlist of labs/lab2/ref/lna.sch with its spiral models) for the cascade
# benches.
#
#   tclsh labs/lab7/flow.tcl ?-layout DIR? ?-out DIR? ?-view ext|sch? ?-sim 1?
#     -view sch   the benches' `mixer` is the xschem netlist of the schematic
#                 instead of the extracted layout (schematic figures)
#     -sim 1      also run the four benches at tt ss ff and judge the rows
# Exit status 0 only if DRC = 0 with every subcell loaded and LVS matches
# without property errors (and, with -sim 1, every lab-7 row passes).

set ::lab7_here [file dirname [file normalize [info script]]]
set ::lab7_root [file normalize [file join $::lab7_here .. ..]]
# lab 5's flow procs (sourcing it defines them; its main runs only as a script)
source [file join $::lab7_root labs lab5 flow.tcl]
namespace eval ::lab7 {
    variable pins {rf lop lon ifp ifn ib vdd vss}
}

proc ::lab7::pdict {t} { ::lab5::pdict $t }

# layout: Magic draws cell.tcl's ::lab7::draw from params.tcl; writes .mag and GDS
proc ::lab7::layout {ldir dir} {
    set params [::lab5::readf [file join $ldir params.tcl]]
    set top [dict get [pdict $params] cell]
    file mkdir [file join $dir mag]
    foreach f [glob -nocomplain [file join $dir mag *]] { file delete -force $f }
    set s [join [list \
        "cd [file join $dir mag]" \
        "source [file join $::lab7_root lib silt layout.tcl]" \
        "source [file join $ldir cell.tcl]" \
        "set ::lab7::params \[dict create [::lab5::pdict $params]\]" \
        "set top \[::lab7::draw\]" \
        "magic::load \$top" \
        "magic::select top cell; magic::expand" \
        "magic::writeall force" \
        "magic::gds write \$top.gds" \
        ] \n]
    set txt [::lab5::magic $dir $s magic_layout]
    return [list $top $txt]
}

# pex: Magic C extraction (coupling C, cthresh 0) of the top cell; the
# wrapper `mixer` puts the pins in the benches' order.
proc ::lab7::pex {dir top} {
    variable pins
    set raw [file join $dir pex_magic.spice]
    file delete -force $raw
    ::lab5::magic [file join $dir mag] [join [list \
        "magic::load $top" "magic::select top cell; magic::expand" \
        "magic::extract do coupling" "magic::extract do local" "magic::extract all" \
        "magic::ext2spice cthresh 0" "magic::ext2spice rthresh 0" "magic::ext2spice subcircuit top on" "magic::ext2spice hierarchy on" \
        "magic::ext2spice -o $raw" \
        ] \n] pex_extract
    if {![file exists $raw]} { return "" }
    set t [::lab5::diode_units [::lab5::readf $raw]]
    set t [regsub -all -nocase {[ \t]*\*\*FLOATING} $t ""]
    set t [::lab5::merge_parallel $t]
    if {![regexp -line "^\\.subckt $top (.*)\$" $t -> ports]} {
        # nothing extracted as the cell: an empty mixer, the benches fail on it
        return [list "" "* no extracted $top\n.subckt mixer [join $pins]\n.ends mixer\n"]
    }
    set ports [string trim $ports]
    set w "* mixer: the extracted $top with the bench pin order\n.subckt mixer [join $pins]\nXcell $ports $top\n.ends mixer\n"
    return [list $t $w]
}

# lna: the lab-2 reference LNA netlist (xschem, spiral models appended)
proc ::lab7::lna {dir} {
    set src [file join $::lab7_root labs lab2 ref]
    set net [::silt::bench::dut_netlist $src lna [file join $dir lna]]
    return [::lab5::readf $net]
}

# sim: run the four benches at tt ss ff on DUT with lab.tcl's params,
# through the grader's own runner; Results: dict bench/corner -> measures
proc ::lab7::sim {dut dir} {
    set desc [::silt::lab::load 7]
    set lib [::silt::util::kitfile libs.tech/combined/sky130.lib.spice]
    set jobs {}
    dict for {b d} [dict get $desc benches] {
        set tpl [::lab5::readf [file join $::lab7_here [dict get $d template]]]
        foreach c [dict get $d corners] {
            set rd [file join $dir sim $b-$c]
            set vals [dict merge [dict get $desc params] [dict create LIB $lib CORNER $c DUT $dut RUNDIR $rd]]
            ::silt::bench::prepare $rd [::silt::bench::fill $tpl $vals]
            lappend jobs [dict create id $b/$c rundir $rd]
        }
    }
    return [::silt::bench::run $jobs]
}

proc ::lab7::run {args} {
    set o [dict merge [dict create -out "" -layout [file join $::lab7_here ref] -view ext -sim 0] $args]
    set dir [dict get $o -out]
    if {$dir eq ""} { set dir [file join $::lab7_root build lab7 ref] }
    set dir [file normalize $dir]
    set ldir [file normalize [dict get $o -layout]]
    file mkdir $dir
    set tstart [clock milliseconds]
    set S [dict create dir $dir layout $ldir view [dict get $o -view]]
    set t0 [clock milliseconds]
    lassign [layout $ldir $dir] top txt
    dict set S layout_s [expr {([clock milliseconds]-$t0)/1000.0}]
    if {[regexp {SILT-ERROR ([^\n]*)} $txt -> e]} { dict set S layout_error $e }
    # wiring R by square counting (extresist segfaults in this Magic build):
    # each net's met4 track, 1 um wide, from the cell's SILT-TRACK lines;
    # met4 sheet resistance 0.047 ohm/sq (sky130, typical). Reported, not
    # put into the extracted netlist (docs/milestone7.md section 8).
    set wr {}
    foreach {- n a b} [regexp -all -inline -line {^SILT-TRACK (\S+) (\S+) (\S+)$} $txt] {
        set sq [expr {$b - $a}]
        lappend wr [format "%-4s track %6.1f um = %6.1f squares: %5.2f ohm end to end" $n $sq $sq [expr {0.047*$sq}]]
    }
    ::lab5::writef [file join $dir wire_r.txt] "[join $wr \n]\n"
    dict set S wire_r [file join $dir wire_r.txt]
    set t0 [clock milliseconds]
    set S [dict merge $S [::lab5::drc $dir $top]]
    dict set S drc_s [expr {([clock milliseconds]-$t0)/1000.0}]
    if {![catch {::silt::layout::bbox [file join $dir mag $top.mag]} A]} {
        lassign $A x1 y1 x2 y2
        dict set S area_mm2 [format %.5f [expr {($x2-$x1)*($y2-$y1)*1e-6}]]
    }
    set t0 [clock milliseconds]
    set sch ""
    if {[catch {::lab5::schematic $ldir $dir $top} sch]} {
        dict set S lvs_verdict "no schematic netlist: $sch"; set sch ""
    } else {
        set S [dict merge $S [::lab5::lvs $dir $top $sch]]
    }
    dict set S lvs_s [expr {([clock milliseconds]-$t0)/1000.0}]
    set t0 [clock milliseconds]
    lassign [pex $dir $top] ext wrap
    if {[dict get $o -view] eq "sch" && $sch ne ""} {
        # the schematic's simulation netlist (not the LVS one), same wrapper
        set sn [::silt::bench::dut_netlist $ldir $top [file join $dir schsim]]
        set ext [::lab5::readf $sn]
        set wrap "* mixer: the schematic $top with the bench pin order\n.subckt mixer [join $::lab7::pins]\nXcell [join $::lab7::pins] $top\n.ends mixer\n"
    }
    set dut [file join $dir dut.spice]
    ::lab5::writef $dut "* SILT lab 7: [expr {[dict get $o -view] eq "sch" ? "schematic" : "extracted (Magic C)"}] mixer (flow.tcl), and the lab-2 LNA\n$ext\n$wrap\n[lna $dir]\n"
    dict set S dut $dut
    dict set S pex_s [expr {([clock milliseconds]-$t0)/1000.0}]
    set t0 [clock milliseconds]
    dict set S png [::lab5::png $dir $top]
    set ok [expr {[dict exists $S drc_count] && [dict get $S drc_count] == 0 && [dict get $S drc_log_ok] &&
                  [dict exists $S lvs_verdict] && [dict get $S lvs_verdict] eq "match"}]
    dict set S flow_pass $ok
    set M {}
    if {[dict exists $S drc_count] && [dict get $S drc_log_ok] && [dict get $S drc_count] >= 0} {
        dict set M drc_errors [dict get $S drc_count]
    }
    dict set M lvs_fail [expr {[dict exists $S lvs_verdict] && [dict get $S lvs_verdict] eq "match" ? 0 : 1}]
    dict set S measures $M
    if {[dict get $o -sim]} {
        set t0 [clock milliseconds]
        set runs [sim $dut $dir]
        dict set S sim_s [expr {([clock milliseconds]-$t0)/1000.0}]
        set rows [::silt::spec::for_lab [::silt::spec::load] 7]
        set lines {}
        set allpass 1
        foreach r $rows {
            foreach c [dict get $r corners] {
                set id [dict get $r bench]/$c
                if {[dict get $r bench] eq "mix_layout"} {
                    set v [expr {[dict exists $M [dict get $r meas]] ? [dict get $M [dict get $r meas]] : "missing"}]
                } elseif {[dict exists $runs $id measures [dict get $r meas]]} {
                    set v [dict get $runs $id measures [dict get $r meas]]
                } else { set v missing }
                set verdict [::silt::spec::judge $r $v]
                if {$verdict ne "PASS"} { set allpass 0 }
                lappend lines [format "%-14s %-3s %12s %-6s %-10s %s" [dict get $r id] $c $v [dict get $r unit] [::silt::spec::limit_text $r] $verdict]
            }
        }
        foreach id [lsort [dict keys $runs]] {
            lappend lines "$id [dict get $runs $id seconds] s: [dict get $runs $id measures]"
        }
        ::lab5::writef [file join $dir rows-[dict get $o -view].txt] [join $lines \n]\n
        dict set S rows [file join $dir rows-[dict get $o -view].txt]
        dict set S rows_pass $allpass
        set ok [expr {$ok && $allpass}]
    }
    dict set S total_s [expr {([clock milliseconds]-$tstart)/1000.0}]
    set sum {}
    dict for {k v} $S { lappend sum "$k = $v" }
    set log [file join $dir summary.txt]
    ::lab5::writef $log [join $sum \n]\n
    dict set S log $log
    dict set S pass $ok
    return $S
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lappend auto_path [file join $::lab7_root lib]
    package require silt
    set S [::lab7::run {*}$argv]
    if {[dict exists $S rows]} { puts [::lab5::readf [dict get $S rows]] }
    foreach k {drc_count drc_log_ok lvs_verdict area_mm2 dut layout_s drc_s lvs_s pex_s sim_s total_s} {
        if {[dict exists $S $k]} { puts "$k = [dict get $S $k]" }
    }
    exit [expr {[dict get $S pass] ? 0 : 1}]
}

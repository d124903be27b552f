#!/usr/bin/env tclsh
# flow.tcl -- lab 5 layout flow: layout (Magic, from params.tcl), full DRC,
# LVS (netgen against the xschem schematic), capacitance extraction and the
# extracted netlist for the benches, klayout-pex RC (second view), layout
# rule checks, area, PNG.
#
# Grader code (labs/lab5/lab.tcl: flow {script flow.tcl proc ::lab5::run
# bench cell_layout}): the grader calls `::lab5::run -layout SRC -out DIR`
# on a COPY of a submission (cell.tcl params.tcl input_cell.sch) in its own
# interpreter; this file writes only under DIR, restores the working folder
# and never exits when sourced. Result: dict with dut (extracted netlist,
# .subckt cell5), log, measures {drc_errors lvs_fail area_mm2 ring_dist_um
# spiral_gap_um spiral_cut_um dnw_dn1_um diode_ma_per_um} and every figure
# of the run (summary.txt).
#
#   tclsh labs/lab5/flow.tcl ?-layout DIR? ?-out DIR? ?-fault NAME? ?-pex 1? ?-sim 1?
#     -layout DIR  folder with params.tcl, cell.tcl, input_cell.sch (default
#                  labs/lab5/ref)
#     -fault       guard_ring_removed | dnw_removed | spiral_turn_less (drawn
#                  by cell.tcl; the grader's faults are text maps instead)
#     -out         build folder (default build/lab5/ref or build/lab5/<fault>)
#     -pex 1       also run klayout-pex (on the spiral subcell only, capped)
#     -sim 1       also run the benches here (the grader runs them itself)
# Outputs in DIR: magic_layout.log, drc.log (count + every error + subcell
# check), lvs.out/lvs.log, pex_magic.spice (C extraction), dut.spice (the
# extracted netlist for the benches, subckt `cell5' pins PAD VDD VSS NT
# LNA_G LNA_S LNA_D), kpex/ (klayout-pex 2.5D RC), checks.txt, area.txt,
# input_cell.png, summary.txt (one "name = value" a line).
# Exit status 0 only if DRC = 0 with every subcell loaded, LVS matches
# without property errors, and every layout check passes.
#
# Procs (tests/lab5.test): ::lab5::run OPTS -> summary dict.

set ::lab5_here [file dirname [file normalize [info script]]]
set ::lab5_root [file normalize [file join $::lab5_here .. ..]]
# the grader's package (spiral models, the kit's corrections, bench::prepare), by hand as in the grader
lappend auto_path [file join $::lab5_root lib]
package require silt
source [file join $::lab5_root lib silt layout.tcl]

namespace eval ::lab5 {
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set ::env(PDK_ROOT) $pdk
    variable pins {PAD VDD VSS NT LNA_G LNA_S LNA_D}
    set ::env(SILT_ROOT) $::lab5_root
}

proc ::lab5::readf {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc ::lab5::writef {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc ::lab5::log {msg} { puts $msg; flush stdout }

proc ::lab5::magic {dir script logname} {
    variable pdk
    set f [file join $dir $logname.tcl]
    writef $f "if {\[catch {\n$script\n} e]} { puts \"SILT-ERROR \$::errorInfo\" }\nquit -noprompt\n"
    set log [file join $dir $logname.log]
    set here [pwd]; cd $dir
    try {
        catch {exec timeout 300 magic -dnull -noconsole -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc $f < /dev/null > $log 2>@1}
    } finally { cd $here }
    return [readf $log]
}

# ---------------------------------------------------------------- layout
proc ::lab5::layout {ldir dir fault} {
    set params [readf [file join $ldir params.tcl]]
    set cellscript [file join $ldir cell.tcl]
    set top [dict get [::lab5::pdict $params] cell]
    file mkdir [file join $dir mag]
    foreach f [glob -nocomplain [file join $dir mag *]] { file delete -force $f }
    set s [join [list \
        "cd [file join $dir mag]" \
        "source [file join $::lab5_root lib silt spiral.tcl]" \
        "source [file join $::lab5_root lib silt layout.tcl]" \
        "source $cellscript" \
        "set ::lab5::root $::lab5_root" \
        "set ::lab5::params \[::lab5::pdict [list $params]\]" \
        "set ::lab5::fault $fault" \
        "set top \[::lab5::draw\]" \
        "::silt::layout::mag::routes_write routes.tcl" \
        "magic::load \$top" \
        "magic::select top cell; magic::expand" \
        "magic::writeall force" \
        "magic::gds write \$top.gds" \
        "puts \"SILT-BBOX \[magic::box values\]\"" \
        ] \n]
    set pre "namespace eval ::lab5 {}\nproc ::lab5::pdict {t} {[info body ::lab5::pdict]}\n"
    set txt [magic $dir "$pre$s" magic_layout]
    return [list $top $txt]
}
# a params.tcl: dict text with # comments (also after ;#)
proc ::lab5::pdict {t} {
    set out {}
    foreach ln [split $t \n] {
        regsub {;?\s*#.*$} $ln {} ln
        append out $ln \n
    }
    return [dict create {*}$out]
}
# ---------------------------------------------------------------- DRC
# A fresh Magic loads the written .mag (not the drawing session), so a
# missing subcell shows in the log; drc(full) on the whole hierarchy.
proc ::lab5::drc {dir top} {
    set mag [file join $dir mag]
    set txt [magic $mag [join [list \
        "magic::load $top" \
        "magic::select top cell; magic::expand" \
        "puts \"SILT-CELLS \[magic::cellname list allcells\]\"" \
        "magic::drc style drc(full)" \
        "magic::drc check; magic::drc catchup" \
        "set n \[magic::drc list count total\]" \
        "puts \"SILT-DRC-COUNT \$n\"" \
        "foreach {w b} \[magic::drc listall why\] { puts \"SILT-DRC-WHY \[llength \$b\] \$w : \[lrange \$b 0 3\]\" }" \
        ] \n] drc_run]
    set n -1
    regexp {SILT-DRC-COUNT (\d+)} $txt -> n
    set cells {}; regexp {SILT-CELLS ([^\n]*)} $txt -> cells
    # every cell used in a .mag must be loaded (its .mag present and read)
    set want {}
    foreach f [glob -nocomplain [file join $mag *.mag]] {
        foreach {- c} [regexp -all -inline -line {^use (\S+) } [readf $f]] { lappend want $c }
    }
    set missing {}
    foreach c [lsort -unique $want] {
        if {$c ni $cells || ![file exists [file join $mag $c.mag]]} { lappend missing $c }
    }
    set bad [regexp -all -nocase -line {^.*(failed to load|cannot find|could not|couldn't|not found|SILT-ERROR).*$} $txt]
    set why [regexp -all -inline -line {^SILT-DRC-WHY .*$} $txt]
    writef [file join $dir drc.log] [join [concat \
        [list "drc(full) count = $n" "cells loaded = $cells" \
              "cells used = [lsort -unique $want]" "missing = $missing" \
              "load errors in log = $bad"] $why] \n]\n
    return [dict create drc_count $n drc_log_ok [expr {$bad == 0 && $missing eq ""}]]
}

# ---------------------------------------------------------------- LVS
proc ::lab5::schematic {ldir dir top} {
    # xschem LVS netlist of the schematic (top cell as subckt), plus the
    # LVS view of every project spiral (no black box)
    variable pdk
    set sch [file join $ldir $top.sch]
    set out [file join $dir sch]
    file mkdir $out
    file delete -force [file join $out $top.spice]
    catch {exec timeout 120 xschem -n -s -q -x -r --rcfile $pdk/sky130A/libs.tech/xschem/xschemrc \
        --tcl "set lvs_netlist 1; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[file dirname $sch]:[file join $::lab5_here ref]" \
        -o $out -N $top.spice $sch > [file join $out xschem.log] 2>@1}
    # xschem can exit non-zero on a good netlist: the guard is the file
    set f [file join $out $top.spice]
    if {![file exists $f]} { error "xschem wrote no netlist (see $out/xschem.log)" }
    set t [readf $f]
    foreach nm [lsort -unique [regexp -all -inline {spiral_n[0-9p]+_w[0-9p]+_s[0-9p]+_d[0-9p]+} $t]] {
        append t \n [::silt::spiral::subckt $nm -lvs]
    }
    writef $f $t
    return $f
}

proc ::lab5::lvs {dir top schspice} {
    set mag [file join $dir mag]
    file delete -force [file join $dir lay_lvs.spice]
    magic $mag [join [list \
        "magic::load $top" "magic::select top cell; magic::expand" \
        "magic::extract do local" "magic::extract all" \
        "magic::ext2spice lvs" "magic::ext2spice -o [file join $dir lay_lvs.spice]" \
        ] \n] lvs_extract
    set lay [file join $dir lay_lvs.spice]
    if {![file exists $lay]} { return [dict create lvs_match 0 lvs_property_errors -1 lvs_verdict "no layout netlist"] }
    # diode area/perimeter: Magic writes um2 x 1e12 and um x 1e6 (the kit's
    # extraction rule a=area*1E12 p=perim*1E6); the schematic (and ngspice)
    # use um2 and um: scale the layout netlist (same conversion as pex)
    writef $lay [diode_units [readf $lay]]
    set setup [file join $::lab5_here lvs_setup.tcl]
    set out [file join $dir lvs.out]
    file delete -force $out
    catch {exec timeout 300 netgen -batch lvs "$lay $top" "$schspice $top" $setup $out > [file join $dir lvs.log] 2>@1}
    set t [expr {[file exists $out] ? [readf $out] : ""}]
    set match [regexp {Final result: Circuits match uniquely} $t]
    set perr [regexp {Property errors were found} $t]
    set verdict [expr {$match && !$perr ? "match" : ($match ? "match with property errors" : "mismatch")}]
    # fingers: netgen compares the merged total W only (see fingers)
    set fd [fingers_diff [readf $lay] [readf $schspice]]
    writef [file join $dir lvs_fingers.txt] [expr {$fd eq "" ? "fingers match\n" : "$fd\n"}]
    if {$fd ne "" && $verdict eq "match"} { set verdict "match in netgen, fingers differ: $fd" }
    return [dict create lvs_match $match lvs_property_errors $perr lvs_fingers [expr {$fd eq ""}] lvs_verdict $verdict]
}

# fingers -- MOS fingers by model and L: {model l {finger_w count ...} ...},
# from a layout netlist (Magic's ext2spice lvs: one line per finger, w= the
# finger width, m= when merged) or a schematic one (xschem: W= total, nf=,
# m=). netgen merges parallel fingers and compares the total W only (kit
# setup: FET classes merge with W summed), so a device redrawn with other
# fingers and finger width but the same W passes netgen; this count catches
# it (fT, gate R and drain C follow the finger, not the total W). netgen's
# per-device W and this per-model finger census together pin every device.
proc ::lab5::fingers {t} {
    set f {}
    set t [regsub -all {\n\+} $t " "]
    foreach ln [split $t \n] {
        if {![regexp -nocase {^X\S*\s.*\s(sky130_fd_pr__[np]fet\S*)\s(.*)$} $ln -> model ps]} continue
        set p {}
        foreach {- k v} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $ps] { dict set p [string tolower $k] $v }
        if {![dict exists $p w] || ![dict exists $p l]} continue
        set nf [expr {[dict exists $p nf] ? int([dict get $p nf]) : 1}]
        set m [expr {[dict exists $p m] ? int([dict get $p m]) : 1}]
        set fw [format %.4g [expr {[dict get $p w]/double($nf)}]]
        set key [list $model [format %.4g [dict get $p l]]]
        set n [expr {[dict exists $f $key $fw] ? [dict get $f $key $fw] : 0}]
        dict set f $key $fw [expr {$n + $nf*$m}]
    }
    return $f
}

# fingers_diff -- the models whose finger census differs, as text ("" when equal)
proc ::lab5::fingers_diff {lay sch} {
    set a [fingers $lay]; set b [fingers $sch]
    set out {}
    foreach key [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set la [expr {[dict exists $a $key] ? [lsort -stride 2 -real [dict get $a $key]] : {}}]
        set lb [expr {[dict exists $b $key] ? [lsort -stride 2 -real [dict get $b $key]] : {}}]
        if {$la ne $lb} { lappend out "[join $key { L=}]: layout {finger_w count} $la, schematic $lb" }
    }
    return [join $out "; "]
}

# ---------------------------------------------------------------- extraction
# Magic capacitance extraction (coupling C, no series R: extresist crashes in
# this Magic build). The spiral cell stays a subcircuit; for simulation its
# definition is replaced by the project's spiral model (lib/silt/spiral.tcl:
# L, R at 2.7 GHz, its C), as the grader does for schematics.
# Diodes: Magic writes area in um2 x 1e12 and perim in um x 1e6 (the kit's
# a=area*1E12 p=perim*1E6 rule); ngspice's sky130 diode wants um2 and um, so
# both are scaled back (area*1e-12, perim*1e-6).
proc ::lab5::pex {dir top} {
    variable pins
    set mag [file join $dir mag]
    set raw [file join $dir pex_magic.spice]
    file delete -force $raw
    magic $mag [join [list \
        "magic::load $top" "magic::select top cell; magic::expand" \
        "magic::extract do coupling" "magic::extract do local" "magic::extract all" \
        "magic::ext2spice cthresh 0" "magic::ext2spice rthresh 0" "magic::ext2spice subcircuit top on" "magic::ext2spice hierarchy on" \
        "magic::ext2spice -o $raw" \
        ] \n] pex_extract
    if {![file exists $raw]} { return {} }
    set t [diode_units [readf $raw]]
    # Magic marks caps on nodes without a DC path "**FLOATING": a comment
    # that ngspice reads as a parameter
    set t [regsub -all -nocase {[ \t]*\*\*FLOATING} $t ""]
    set t [merge_parallel $t]
    set t [sort_caps $t]
    # spiral: drop the extracted definition, append the model's
    set sp {}
    foreach nm [lsort -unique [regexp -all -inline {spiral_n[0-9p]+_w[0-9p]+_s[0-9p]+_d[0-9p]+} $t]] {
        set t [regsub "\\.subckt $nm .*?\\.ends\n?" $t ""]
        # instances: keep p1 p2 sub; Magic adds the track's own node as a
        # port when parent-level caps reach it. Those caps (track to
        # substrate/VSS and to NT) are the spiral's own C, already in the
        # model (c_sub, c_turn): dropped, so they are not counted twice.
        set keep {}
        foreach ln [split $t \n] {
            if {[regexp "^(X\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+.*\\s$nm\\s*\$" $ln -> i a b c]} {
                set ln "$i $a $b $c $nm"
            } elseif {[regexp {^C\S*\s} $ln] && [string match "*${nm}_*/*" $ln]} {
                lappend dropped $ln
                continue
            }
            lappend keep $ln
        }
        set t [join $keep \n]
        append sp [::silt::spiral::subckt $nm] \n
        lappend spl $nm
    }
    # wrapper with the bench pin order
    if {![regexp -line "^\\.subckt $top (.*)\$" $t -> ports]} {
        # nothing extracted as the cell (e.g. the starter: no pins): an empty
        # cell5, so the benches run and fail on what is (not) there
        writef [file join $dir pex_error.txt] "no .subckt $top in $raw: empty cell5\n"
        set dut [file join $dir dut.spice]
        writef $dut "* SILT lab 5: no extracted $top (see pex_error.txt): empty cell\n.subckt cell5 [join $pins]\n.ends cell5\n"
        return $dut
    }
    set ports [string trim $ports]
    set miss {}
    foreach p $pins { if {$p ni $ports} { lappend miss $p } }
    if {[llength $miss]} {
        # a pin merged into another net (e.g. VSS into NT without the DNW):
        # the benches still run on what the layout is; that pin of cell5
        # connects to nothing inside (LVS reports the merge)
        writef [file join $dir pex_error.txt] "pins $miss missing from the extracted $top ($ports)\n"
    }
    # junctions Magic's sky130 rules do not extract (flow step, see junctions)
    set jn [junctions $dir $top $ports]
    if {[llength $jn]} {
        set L [split $t \n]
        set s [lsearch -regexp $L "^\\.subckt $top "]
        set e [lsearch -start $s -regexp $L {^\.ends}]
        set t [join [linsert $L $e {*}$jn] \n]
    }
    # series R of the ESD and RF wiring (route records of the drawing)
    set t [wire_r $t $top $dir]
    set w "* cell5: the extracted $top with the bench pin order\n.subckt cell5 [join $pins]\nXcell $ports $top\n.ends cell5\n"
    set dut [file join $dir dut.spice]
    writef $dut "* SILT lab 5: extracted netlist of $top (Magic C extraction, flow.tcl)\n$t\n$sp\n$w"
    return $dut
}

# wire_r -- the series R of the wiring, by square counting on the drawn
# geometry (lib/silt/layout.tcl Part 3: the drawing records every strap,
# rail and via stack of the ESD and RF paths between named nodes; R = sheet R
# x L/W of the parallel metals, R per cut / cuts of the via arrays, from the
# kit's Magic tech file). In the top subckt every device terminal named by an
# `attach' record moves from the net (Magic's single node) to its route node,
# and the route resistors join the nodes to the net, whose name stays at the
# pin (Magic's C stays there: lumped at the pin). Writes wire_r.txt (every
# resistor, the R of each recorded path). A device terminal or route node not
# connected to its pin is an error. No route records (e.g. the starter): the
# netlist is returned unchanged (C only) and wire_r.txt says so.
proc ::lab5::wire_r {t top dir} {
    set rf [file join $dir mag routes.tcl]
    set routes [expr {[file exists $rf] ? [::silt::layout::read_routes $rf] : {}}]
    set net_rs [::silt::layout::route_network $routes]
    set rep [file join $dir wire_r.txt]
    if {![llength $net_rs]} {
        writef $rep "no route records (mag/routes.tcl): capacitance-only extraction\n"
        return $t
    }
    set rules [lsearch -all -inline -index 0 $routes attach]
    set L [split $t \n]
    set s [lsearch -regexp $L "^\\.subckt $top "]
    set e [lsearch -start $s -regexp $L {^\.ends}]
    set used {}
    for {set i [expr {$s+1}]} {$i < $e} {incr i} {
        set ln [lindex $L $i]
        if {![regexp {^[XxDd]\S*\s} $ln]} continue
        set tok [regexp -all -inline {\S+} $ln]
        set k [lsearch -regexp $tok {=}]
        set head [expr {$k < 0 ? $tok : [lrange $tok 0 [expr {$k-1}]]}]
        set model [lindex $head end]
        set nodes [lrange $head 1 end-1]
        foreach r $rules {
            lassign $r - pat cond map
            if {![string match $pat $model] || ($cond ne "" && $cond ni $nodes)} continue
            if {[lindex $map 0] eq "pos"} {
                if {[llength $map]-1 == [llength $nodes]} { set nodes [lrange $map 1 end] }
            } else {
                set nodes [lmap n $nodes { expr {[dict exists $map $n] ? [dict get $map $n] : $n} }]
            }
            break
        }
        foreach n $nodes { dict set used $n 1 }
        lset L $i [join [concat [lindex $head 0] $nodes $model [lrange $tok [llength $head] end]]]
    }
    # every route node and every renamed terminal reaches its net's pin
    set nodes_of {}
    foreach r $net_rs { lassign $r net a b; dict lappend nodes_of $net $a $b }
    set bad {}
    dict for {net ns} $nodes_of {
        set mine [lmap r $net_rs { expr {[lindex $r 0] eq $net ? $r : [continue]} }]
        foreach n [lsort -unique $ns] {
            if {$n ne $net && [::silt::layout::r_between $mine $n $net] eq "open"} { lappend bad "$n (net $net)" }
        }
    }
    set all [concat {*}[dict values $nodes_of]]
    foreach n [dict keys $used] {
        if {[regexp {^(PAD|VDD|VSS|NT|LNA_[GSD])_} $n] && $n ni $all} { lappend bad "$n (no route)" }
    }
    if {[llength $bad]} { error "wire_r: not connected to the pin: [join $bad {, }]" }
    set rl {}
    set i 0
    foreach r $net_rs {
        lassign $r net a b v
        lappend rl [format "Rw%d %s %s %.6g" [incr i] $a $b $v]
    }
    set L [linsert $L $e "* series R of the wiring (flow.tcl wire_r, square counting)" {*}$rl]
    # the reported paths
    set out [list "# series R of the wiring by square counting (lib/silt/layout.tcl Part 3)" \
        "# [llength $net_rs] resistors from [llength [lsearch -all -index 0 $routes wire]] wires and [llength [lsearch -all -index 0 $routes via]] via stacks"]
    foreach p [lsearch -all -inline -index 0 $routes path] {
        lassign $p - name net a b
        set mine [lmap r $net_rs { expr {[lindex $r 0] eq $net ? $r : [continue]} }]
        set v [::silt::layout::r_between $mine $a $b]
        if {[string is double -strict $v]} { set v [format %.4f $v] }
        lappend out [format "r_%s_ohm = %s   ;# %s %s -> %s" $name $v $net $a $b]
    }
    lappend out "# resistors: net a b ohm"
    foreach r $net_rs { lappend out [format "%s %s %s %.5f" {*}$r] }
    writef $rep [join $out \n]\n
    return [join $L \n]
}

# junctions -- the deep n-well junctions of the layout, as kit parasitic
# diodes (labs/lab4/ref/esd_tank.sch uses the same two models):
#   sky130_fd_pr__model__parasitic__diode_pw2dn  isolated p-well (anode) /
#       DNW (cathode): area and perimeter of the p-well inside the DNW's
#       n-well ring;
#   sky130_fd_pr__model__parasitic__diode_ps2dn  substrate (anode) / DNW
#       (cathode): area and perimeter of the DNW.
# Measured from the written .mag by ::silt::layout::dnw_junctions (um2, um,
# the units ngspice's sky130 diodes take). Magic's sky130 extraction rules
# write neither (its DNW is a well, not a device). Nets, by the cell's
# convention: DNW = VDD (its n-well ring taps), p-well = NT (Dn1's anode),
# substrate = VSS; a net that is not a pin of the extracted cell (e.g. no
# DNW drawn) gives no junction. Listed in junctions.txt.
proc ::lab5::junctions {dir top ports} {
    set lines {}
    set rep {}
    foreach j [::silt::layout::dnw_junctions [file join $dir mag $top.mag]] {
        dict with j {}
        if {$kind eq "pw2dn"} { set a NT; set c VDD } else { set a VSS; set c VDD }
        if {$a ni $ports || $c ni $ports} { lappend rep "$kind: net $a or $c is not a pin, skipped"; continue }
        set n [llength $lines]
        lappend lines [format "XJ%d %s %s sky130_fd_pr__model__parasitic__diode_%s area=%.4f perim=%.4f" $n $a $c $kind $area $perim]
        lappend rep "[lindex $lines end]   ;# box $box"
    }
    writef [file join $dir junctions.txt] "[join $rep \n]\n"
    return $lines
}

# merge_parallel -- identical device lines (same nodes, model, parameters)
# become one line with m=N: exact for parallel identical devices, and it
# cuts the clamp's 800 fingers to a few lines (ngspice time).
proc ::lab5::merge_parallel {t} {
    set out {}; set seen {}; set order {}
    foreach ln [split $t \n] {
        if {[regexp {^(X\S+)\s+(.*\ssky130_fd_pr__[np]fet\S*\s.*)$} $ln -> nm rest] && ![regexp {\mm=} $rest]} {
            if {![dict exists $seen $rest]} { dict set seen $rest [list $nm 0]; lappend out "@@$rest" }
            dict set seen $rest [list [lindex [dict get $seen $rest] 0] [expr {[lindex [dict get $seen $rest] 1]+1}]]
            continue
        }
        lappend out $ln
    }
    set res {}
    foreach ln $out {
        if {[string match @@* $ln]} {
            set rest [string range $ln 2 end]
            lassign [dict get $seen $rest] nm n
            lappend res "$nm $rest m=$n"
        } else { lappend res $ln }
    }
    return [join $res \n]
}

# sort_caps -- the C lines of every subckt in one fixed order, renumbered.
# Magic writes the extracted C in a different order (and numbering) each run;
# the order of the matrix then changes and with it ngspice's steps (issue 8:
# the ND peak moved up to 0.2 V between runs). Sorted by node pair and value.
proc ::lab5::sort_caps {t} {
    set out {}; set caps {}
    foreach ln [split $t \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $ln -> a b v]} {
            lappend caps [list {*}[lsort [list $a $b]] $v]
            continue
        }
        if {[regexp {^\.ends} $ln] && [llength $caps]} {
            set i 0
            foreach c [lsort -dictionary $caps] { lappend out "C[incr i] [join $c]" }
            set caps {}
        }
        lappend out $ln
    }
    return [join $out \n]
}

# diode_units -- diode lines of a Magic netlist: area/1e12, perim/1e6
proc ::lab5::diode_units {t} {
    set out {}
    foreach ln [split $t \n] {
        if {[regexp {sky130_fd_pr__diode_\S+} $ln]} {
            foreach {k f} {area 1e-12 perim 1e-6} {
                if {[regexp "\\m$k=(\[0-9.eE+-\]+)" $ln -> v]} {
                    regsub "\\m$k=\[0-9.eE+-\]+" $ln "$k=[format %.6g [expr {$v*$f}]]" ln
                }
            }
        }
        lappend out $ln
    }
    return [join $out \n]
}

# klayout-pex 2.5D RC on the GDS (series R by square counting, ground and
# coupling C); a second view, summarised (R and C counts, total C).
# Full cell (measured 2026-12: exit 1 after 513 s): kpex's own KLayout LVS
# mismatches and its 2.5D engine spends > 5 min on the clamp's ~30000
# contacts, then stops after "no nodes for device terminals" (pd2nw cathode
# on the well). So it runs on the spiral subcell only, capped at 180 s.
proc ::lab5::kpex {dir top} {
    set kp [file join $::lab5_root build venv-pex bin kpex]
    if {![file executable $kp]} { return [dict create kpex "not run (no build/venv-pex: run setup/pex.sh)"] }
    set od [file join $dir kpex]
    file delete -force $od; file mkdir $od
    set t0 [clock milliseconds]
    set sp [lindex [regexp -all -inline {spiral_n[0-9p]+_w[0-9p]+_s[0-9p]+_d[0-9p]+} [readf [file join $dir mag $top.mag]]] 0]
    if {$sp eq ""} { return [dict create kpex "not run (no spiral cell)"] }
    set rc [catch {exec timeout 180 env PDK=sky130A $kp --pdk sky130A --gds [file join $dir mag $top.gds] --cell $sp --2.5D --mode RC --out-dir $od > [file join $dir kpex.log] 2>@1} err]
    set dt [expr {([clock milliseconds]-$t0)/1000.0}]
    set nets [glob -nocomplain -directory $od -types f */*.spice */*/*.spice *.spice]
    set res [dict create kpex_s $dt kpex_rc $rc kpex_files [llength $nets]]
    foreach f $nets {
        set t [readf $f]
        if {![regexp {\.subckt} $t]} continue
        set nc 0; set nr 0; set ct 0.0
        foreach ln [split $t \n] {
            if {[regexp -nocase {^C\S*\s+\S+\s+\S+\s+([0-9.eE+-]+)([fpa]?)} $ln -> v u]} {
                incr nc
                set m [dict get {f 1e-15 p 1e-12 a 1e-18 "" 1} [string tolower $u]]
                set ct [expr {$ct + $v*$m}]
            }
            if {[regexp -nocase {^R\S*\s} $ln]} { incr nr }
        }
        dict set res kpex_netlist $f
        dict set res kpex_c_count $nc; dict set res kpex_r_count $nr
        dict set res kpex_c_total_ff [format %.1f [expr {$ct*1e15}]]
    }
    return $res
}

# ---------------------------------------------------------------- PNG
proc ::lab5::png {dir top} {
    set gds [file join $dir mag $top.gds]
    set png [file join $dir $top.png]
    set rb [file join $dir png.rb]
    writef $rb "lv = RBA::LayoutView::new\nlv.load_layout(\"$gds\", 0)\nlv.max_hier\nlv.zoom_fit\nlv.save_image(\"$png\", 1600, 1600)\n"
    catch {exec klayout -zz -r $rb > [file join $dir png.log] 2>@1}
    return [expr {[file exists $png] ? $png : ""}]
}

# ---------------------------------------------------------------- benches
# bench -- fill a lab-5 bench template (docs/architecture.md section 2) with
# the extracted netlist, run ngspice in its own folder, parse the results.
proc ::lab5::bench {name dut corner dir {extra {}}} {
    variable pdk
    set rd [file join $dir sim ${name}_$corner]
    file delete -force $rd; file mkdir $rd
    set t [readf [file join $::lab5_here bench $name.spice]]
    set map [list "{{LIB}}" $pdk/sky130A/libs.tech/combined/sky130.lib.spice "{{CORNER}}" $corner \
        "{{DUT}}" $dut "{{RUNDIR}}" $rd {*}$extra]
    # the kit's pad-diode rs correction (lib/silt/kit.tcl) on the DUT and
    # the deck, as the grader does
    set dfix [file join $rd dut.spice]
    writef $dfix [::silt::kit::fix_text [readf $dut]]
    set t [string map [list "{{DUT}}" $dfix] $t]
    # deck and .spiceinit as the grader writes them (kit correction, one
    # section of the model library, one thread): ::silt::bench::prepare
    ::silt::bench::prepare $rd [string map $map $t] 0
    set here [pwd]; cd $rd
    try {
        catch {exec ngspice -b deck.spice < /dev/null > ngspice.log 2>@1}
    } finally { cd $here }
    dict get [::silt::measure::parse [readf [file join $rd ngspice.log]]] measures
}

# ---------------------------------------------------------------- run
proc ::lab5::run {args} {
    set o [dict merge [dict create -fault none -out "" -layout [file join $::lab5_here ref] -pex 0 -sim 0] $args]
    # older switches
    if {[dict exists $o -nopex]} { dict set o -pex [expr {![dict get $o -nopex]}] }
    if {[dict exists $o -nosim]} { dict set o -sim [expr {![dict get $o -nosim]}] }
    set fault [dict get $o -fault]
    set dir [dict get $o -out]
    if {$dir eq ""} {
        set dir [file join $::lab5_root build lab5 [expr {$fault eq "none" ? "ref" : $fault}]]
    }
    set dir [file normalize $dir]
    set ldir [file normalize [dict get $o -layout]]
    file mkdir $dir
    set tstart [clock milliseconds]
    set S [dict create dir $dir fault $fault layout $ldir]
    set t0 [clock milliseconds]
    lassign [layout $ldir $dir $fault] top txt
    dict set S layout_s [expr {([clock milliseconds]-$t0)/1000.0}]
    if {[regexp {SILT-ERROR ([^\n]*)} $txt -> e]} { dict set S layout_error $e }
    set t0 [clock milliseconds]
    set S [dict merge $S [drc $dir $top]]
    dict set S drc_s [expr {([clock milliseconds]-$t0)/1000.0}]
    # area from the .mag bounding box (layout.tcl reader, um)
    if {![catch {::silt::layout::bbox [file join $dir mag $top.mag]} A]} {
        lassign $A x1 y1 x2 y2
        dict set S area_mm2 [format %.4f [expr {($x2-$x1)*($y2-$y1)*1e-6}]]
        dict set S bbox_um [list $x1 $y1 $x2 $y2]
        writef [file join $dir area.txt] "area_mm2 = [dict get $S area_mm2]\nbbox_um = [dict get $S bbox_um]\n"
    }
    set t0 [clock milliseconds]
    if {[catch {schematic $ldir $dir $top} sch]} {
        dict set S lvs_verdict "no schematic netlist: $sch"
    } else {
        set S [dict merge $S [lvs $dir $top $sch]]
    }
    dict set S lvs_s [expr {([clock milliseconds]-$t0)/1000.0}]
    set t0 [clock milliseconds]
    if {[catch {pex $dir $top} dut]} { dict set S pex_error $dut; set dut "" }
    dict set S dut $dut
    if {[file exists [file join $dir wire_r.txt]]} {
        foreach {- k v} [regexp -all -inline -line {^(r_\w+_ohm) = (\S+)} [readf [file join $dir wire_r.txt]]] { dict set S $k $v }
    }
    dict set S pex_s [expr {([clock milliseconds]-$t0)/1000.0}]
    if {[dict get $o -pex]} { set S [dict merge $S [kpex $dir $top]] }
    if {[dict get $o -sim] && [dict get $S dut] ne ""} {
        set t0 [clock milliseconds]
        foreach c {tt ss ff} {
            foreach b {cell_f0 cell_sp cell_pulse} {
                dict for {k v} [bench $b [dict get $S dut] $c $dir] { dict set S sim_${c}_$k $v }
            }
        }
        dict set S sim_s [expr {([clock milliseconds]-$t0)/1000.0}]
    }
    # layout rule checks
    set ck {}
    catch {set ck [::silt::layout::check_all [file join $dir mag $top.mag]]}
    set lines {}
    set allpass [expr {[llength $ck] > 0}]
    foreach c $ck {
        lappend lines [::silt::layout::fmt $c]
        dict set S check_[dict get $c name] [dict get $c value]
        dict set S check_[dict get $c name]_verdict [dict get $c verdict]
        if {[dict get $c verdict] ne "PASS"} { set allpass 0 }
    }
    writef [file join $dir checks.txt] [join $lines \n]\n
    dict set S checks_pass $allpass
    # the picture for the handout and the datasheet (KLayout -zz, a few seconds)
    set t0 [clock milliseconds]
    dict set S png [png $dir $top]
    dict set S png_s [format %.3f [expr {([clock milliseconds]-$t0)/1000.0}]]
    set ok [expr {[dict exists $S drc_count] && [dict get $S drc_count] == 0 && [dict get $S drc_log_ok] &&
                  [dict exists $S lvs_verdict] && [dict get $S lvs_verdict] eq "match" && $allpass}]
    dict set S flow_pass $ok
    # the grader's measures (spec rows of bench cell_layout); a figure the
    # flow could not measure is left out (the grader marks it missing)
    set M {}
    if {[dict exists $S drc_count] && [dict get $S drc_log_ok] && [dict get $S drc_count] >= 0} {
        dict set M drc_errors [dict get $S drc_count]
    }
    dict set M lvs_fail [expr {[dict exists $S lvs_verdict] && [dict get $S lvs_verdict] eq "match" ? 0 : 1}]
    if {[dict exists $S area_mm2]} { dict set M area_mm2 [dict get $S area_mm2] }
    foreach {m c} {ring_dist_um ring_dist spiral_gap_um spiral_gap spiral_cut_um spiral_cut dnw_dn1_um dnw_dn1} {
        if {[dict exists $S check_$c] && [string is double -strict [dict get $S check_$c]]} {
            dict set M $m [dict get $S check_$c]
        }
    }
    set dd {}
    foreach c {diode_width_dp1 diode_width_dn1} {
        if {[dict exists $S check_$c] && [string is double -strict [dict get $S check_$c]]} { lappend dd [dict get $S check_$c] }
    }
    if {[llength $dd] == 2} { dict set M diode_ma_per_um [tcl::mathfunc::max {*}$dd] }
    if {[dict exists $S check_esd_metal] && [string is double -strict [dict get $S check_esd_metal]]} {
        dict set M esd_metal_ratio [dict get $S check_esd_metal]
    }
    dict set S measures $M
    # lines the grader prints before its table: the series R of each path
    set rep {}
    set rk [lsort [lsearch -all -inline -glob [dict keys $S] r_*_ohm]]
    if {[llength $rk]} {
        lappend rep "layout flow: series R of the wiring (square counting on the drawn straps and vias, [file join $dir wire_r.txt]):"
        set ln ""
        foreach k $rk {
            append ln [format "  %-22s %7s ohm" [string range $k 2 end-4] [dict get $S $k]]
            if {[string length $ln] > 90} { lappend rep $ln; set ln "" }
        }
        if {$ln ne ""} { lappend rep $ln }
    } else {
        lappend rep "layout flow: no route records: the extracted netlist has no wiring R (capacitance only)"
    }
    dict set S report $rep
    dict set S total_s [expr {([clock milliseconds]-$tstart)/1000.0}]
    set sum {}
    dict for {k v} $S { lappend sum "$k = $v" }
    set log [file join $dir summary.txt]
    writef $log [join $sum \n]\n
    dict set S log $log
    return $S
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set a {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set k [lindex $argv $i]
        if {$k in {-nopex -nosim}} { lappend a $k 1 } else { lappend a $k [lindex $argv [incr i]] }
    }
    set S [::lab5::run {*}$a]
    foreach l [split [::lab5::readf [file join [dict get $S dir] checks.txt]] \n] { if {$l ne ""} { puts $l } }
    dict for {k v} $S { puts "$k = $v" }
    exit [expr {[dict get $S flow_pass] ? 0 : 1}]
}

# silt start: copies the starter without overwriting, and opens it in a real xschem under Xvfb.
source [file join [file dirname [info script]] common.tcl]

# the first lab that has a starter
set ::lab {}
foreach f [lsort [glob -nocomplain -directory [file join $::silt_root labs] lab*/lab.tcl]] {
    if {[file isdirectory [file join [file dirname $f] starter]]} { set ::lab [string range [file tail [file dirname $f]] 3 end]; break }
}
testConstraint starter [expr {$::lab ne ""}]
proc cellname {} { dict get [::silt::lab::load $::lab] cell }
set ::cell [expr {$::lab ne "" ? [cellname] : ""}]

test start-1.1 {copies starter, benches and handout into DIR/labN} -constraints {starter pdk} -body {
    set d [tmpdir start11]
    set r [silt start $::lab $d --no-open]
    list [lindex $r 0] [file exists [file join $d lab$::lab [cellname].sch]] [file exists [file join $d lab$::lab handout.md]] \
         [llength [glob -nocomplain -directory [file join $d lab$::lab bench] *.spice]]
} -match glob -result {0 1 1 [1-9]*}
test start-1.2 {refuses to overwrite a student's file, names it, and leaves every file as it was} -constraints {starter pdk} -body {
    set d [tmpdir start12]
    file mkdir [file join $d lab$::lab]
    set mine [file join $d lab$::lab [cellname].sch]
    ::silt::util::writefile $mine "my work"
    set r [silt start $::lab $d --no-open]
    list [lindex $r 0] [string match "*refusing to overwrite*[cellname].sch*" [lindex $r 2]] [::silt::util::readfile $mine] \
         [llength [glob -nocomplain -directory [file join $d lab$::lab] *]]
} -result {2 1 {my work} 1}
test start-1.3 {a folder whose parent does not exist} -constraints {starter} -body {
    silt start $::lab /nonexistent/deeper/dir --no-open
} -result {2 {} {silt start: no such folder: /nonexistent/deeper}}
test start-1.4 {an unknown option} -constraints {starter} -body {
    lindex [silt start $::lab [tmpdir start14] --bogus] 0
} -result 2
test start-1.5 {under Xvfb, xschem opens the copied schematic} -constraints {starter pdk xvfb xschem} -body {
    set d [tmpdir start15]
    set probe [file join $d probe.txt]
    set ::env(SILT_XSCHEM_COMMAND) "set f \[open $probe w\]; puts \$f \[xschem get current_name\]; puts \$f \[xschem get instances\]; close \$f; exit"
    catch {exec xvfb-run -a [info nameofexecutable] $::silt_bin start $::lab $d 2>@1} out
    unset ::env(SILT_XSCHEM_COMMAND)
    set got [split [string trim [::silt::util::readfile $probe]] \n]
    # the schematic's name, and a non-zero number of instances loaded from it
    list [lindex $got 0] [expr {[lindex $got 1] > 0}]
} -result [list $::cell.sch 1]

# A student's folder with an awkward name; `xschem CELL.sch` run in the lab
# folder (what `silt start` does and prints) must load every symbol: the
# xschemrc that start writes finds the kit and lib/xschem. xschem reports a
# symbol it cannot find with type "missing" (and draws the MISSING SYMBOL box).
proc open_probe {n tag} {
    set d [file join [tmpdir $tag] "my lab's \$dir;é"]
    file mkdir $d
    set lab [file join $d lab$n]
    set probe [file join $::env(SILT_BUILD) tmp $tag probe.txt]
    set png [file join $::env(SILT_BUILD) tmp $tag lab$n.png]
    file delete -force $probe $png
    set ::env(SILT_XSCHEM_COMMAND) [string map [list @P [list $probe] @G [list $png]] {
        xschem print png @G 1200 800
        set f [open @P w]
        set types {}
        set i 0
        while {![catch {xschem getprop symbol $i type} t] && $t ne ""} { lappend types $t; incr i }
        puts $f [list [xschem get current_name] [xschem get instances] $types]
        close $f
        exit
    }]
    set here [pwd]
    set rc [catch {exec xvfb-run -a [info nameofexecutable] $::silt_bin start $n $d 2>@1} out]
    unset ::env(SILT_XSCHEM_COMMAND)
    lassign [::silt::util::readfile $probe] name ninst types
    list $rc [file exists [file join $lab xschemrc]] $name [expr {$ninst > 0}] [llength $types] [lsearch -all -inline $types missing] \
        [expr {[file size $png] > 5000}]
}
test start-1.6 {lab 2: the started folder (odd name) opens in xschem with no missing symbol; screenshot written} -constraints {pdk xvfb xschem} -body {
    set r [open_probe 2 start16]
    lreplace $r 4 4 [expr {[lindex $r 4] > 3}]
} -result {0 1 lna.sch 1 1 {} 1}
test start-1.7 {lab 4: the tank and its clamp symbol open with no missing symbol} -constraints {pdk xvfb xschem} -body {
    set r [open_probe 4 start17]
    lreplace $r 4 4 [expr {[lindex $r 4] > 3}]
} -result {0 1 esd_tank.sch 1 1 {} 1}
test start-1.8 {start prints the one command that opens the lab, quoted for the shell} -constraints {starter pdk} -body {
    set d [file join [tmpdir start18] "a b"]
    file mkdir $d
    lindex [split [lindex [silt start 2 $d --no-open] 1] \n] 1
} -result "open it: cd '[file join $::env(SILT_BUILD) tmp start18 {a b} lab2]' && xschem lna.sch"
test deck-2.1 {silt deck writes the grader's deck; the printed command runs it as written} -constraints {pdk xschem ngspice} -body {
    set d [file join [tmpdir deck21] "my lab"]
    file mkdir $d
    file copy [file join $::silt_root labs lab1 ref esd.sch] $d
    lassign [silt deck 1 $d diode_cap tt] rc out err
    set cmd [string range [lindex [split $out \n] 1] [string length "run it: "] end]
    catch {exec sh -c $cmd 2>@1} log
    list $rc [regexp {^deck: .*/diode_cap-tt/deck.spice$} [lindex [split $out \n] 0]] \
        [dict exists [::silt::measure::parse $log] measures cdp_ff] [dict get [::silt::measure::parse $log] complete]
} -result {0 1 1 1}
test deck-2.2 {silt deck names a bench or corner the lab does not have} -constraints {pdk} -body {
    silt deck 1 [tmpdir deck22] no_bench tt
} -result {2 {} {silt deck: lab 1 has no bench 'no_bench' (benches: esd_pulse, diode_cap, clamp_dc, clamp_ramp)}}

cleanupTests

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

cleanupTests

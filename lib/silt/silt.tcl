# silt: the grader package. One namespace per module, each in its own file.
package require Tcl 8.6
namespace eval ::silt {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]
}
foreach ::silt::_m {util kit spec bench measure report spiral lab pvt compare cli} {
    set ::silt::_f [file join $::silt::libdir $::silt::_m.tcl]
    if {[file exists $::silt::_f]} { source $::silt::_f }
}
unset ::silt::_m ::silt::_f
package provide silt 0.1

# measure: read a bench's results from an ngspice log.
# A bench prints `name = value` lines between SILT-BEGIN and SILT-END (docs/architecture.md).
namespace eval ::silt::measure {}

# parse: Arguments: text of the ngspice log (stdout and stderr).
# Results: dict {measures {name value ...} errors {line ...} complete 0|1}
#   value is a number, or "nan" when ngspice printed nan/inf; a complex value keeps its real part.
#   complete is 1 only when both markers were seen.
proc ::silt::measure::parse {text} {
    set measures {}
    set errors {}
    set inside 0
    set begun 0
    set ended 0
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$t eq "SILT-BEGIN"} { set inside 1; set begun 1; continue }
        if {$t eq "SILT-END"}   { set inside 0; set ended 1; continue }
        if {[regexp {^(Error|ERROR|error)\y|simulation\(s\) aborted|^doAnalyses:|Timestep too small|singular matrix|no such vector|is not available|could not find|gmin stepping failed|source stepping failed} $t]} {
            lappend errors $t
        }
        if {!$inside} continue
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $t -> name val]} {
            # complex vectors print as "re,im"; scalars of our benches are real
            set val [lindex [split $val ,] 0]
            if {[regexp -nocase {^[-+]?(nan|inf)} $val]} {
                set val nan
            } elseif {![string is double -strict $val]} {
                set val nan
            } else {
                set val [expr {double($val)}]
            }
            dict set measures $name $val
        }
    }
    return [dict create measures $measures errors $errors complete [expr {$begun && $ended}]]
}

# kit: corrections to the kit's models, applied to every deck and every
# netlist the grader simulates (docs/kit_corrections.md holds the evidence).
#
# Pad-diode series resistance. models_diodes.spice sets, inside the subckts
# sky130_fd_pr__diode_pd2nw_05v5 and sky130_fd_pr__diode_pw2nd_05v5,
# `.param rs_int = {600*1e-12}` / `{981*1e-12}` and `rs = {rs_int}`: an
# ohm*um^2 figure written in ohm*m^2. ngspice divides rs by the instance area,
# which must be given in um^2 for the right capacitance, so the diodes run
# with ~1e-12 ohm. The instance override `rs_int=600` (981) restores the
# intended 600 (981) ohm*um^2: 1.22 ohm for a 490 um^2 Dp1, 3.39 ohm for a
# 289 um^2 Dn1. SILT_KIT_AS_SHIPPED=1 turns the correction off, to show the
# as-shipped figure beside the corrected one.
namespace eval ::silt::kit {
    # the 11v0 junctions carry the same .param rs_int lines (models_diodes.spice
    # sky130_fd_pr__diode_pw2nd_11v0, sky130_fd_pr__diode_pd2nw_11v0)
    variable diode_rs_int {
        sky130_fd_pr__diode_pd2nw_05v5 600
        sky130_fd_pr__diode_pw2nd_05v5 981
        sky130_fd_pr__diode_pd2nw_11v0 600
        sky130_fd_pr__diode_pw2nd_11v0 981
    }
    variable as_shipped_tag "* SILT_KIT_AS_SHIPPED: tolerances for the ~1e-12 ohm diode rs"
}

proc ::silt::kit::as_shipped {} {
    expr {[info exists ::env(SILT_KIT_AS_SHIPPED)] && $::env(SILT_KIT_AS_SHIPPED) ni {"" 0}}
}

# fix_text: the netlist text with every pad-diode instance (an X line naming
# one of the models above, continuation lines included) given rs_int, unless
# it sets rs_int itself. Results: the text; when as_shipped, the diodes as
# shipped and a deck (a .lib line) given the tolerances they need.
proc ::silt::kit::fix_text {text} {
    variable diode_rs_int
    variable as_shipped_tag
    if {[as_shipped]} {
        # the as-shipped ~1e-12 ohm diode rs makes the matrix ill-conditioned:
        # with default abstol a 130 ns pulse crawls (> 5 min, the bench timeout);
        # abstol/vntol 100 uV/uA (far below 1.33 A and volt-level pad voltages)
        # let a deck finish. Only decks (with a .lib line) get it.
        return [regsub -line {^(\.lib\s.*)$} $text "\\1\n$as_shipped_tag\n.option abstol=1e-4 vntol=1e-4"]
    }
    set out {}
    set lines [split $text \n]
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        # gather the instance with its '+' continuation lines
        set j $i
        while {$j + 1 < $n && [string index [string trimleft [lindex $lines [expr {$j + 1}]]] 0] eq "+"} { incr j }
        set inst [join [lrange $lines $i $j] \n]
        set first [string index [string trimleft $line] 0]
        if {$first in {x X} && ![regexp -nocase {\mrs_int\s*=} $inst]} {
            dict for {model rs} $diode_rs_int {
                if {[regexp -nocase "(^|\\s)(sky130_fd_pr__)?[string range $model 14 end](\\s|\$)" $inst]} {
                    append inst " rs_int=$rs"
                    break
                }
            }
        }
        lappend out $inst
        set i $j
    }
    return [join $out \n]
}

# fix_file: fix_text applied to a file in place (a netlist under build/).
proc ::silt::kit::fix_file {f} {
    set t [::silt::util::readfile $f]
    set u [fix_text $t]
    if {$u ne $t} { ::silt::util::writefile $f $u }
    return $f
}

# Model load. ngspice reads the includes of EVERY section of a .lib file, not
# only the section it selects: the kit's combined library has 19 sections,
# each including continuous/models_fet.spice (2 MB), so `.lib sky130.lib.spice
# tt` parses ~40 MB of text and keeps one section of it (measured with
# jemalloc on one core: 3.1 s to load, against 0.2 s for a file holding the
# tt section alone; a lab-4 bench then runs in 0.3 s in all, its pulse bench 2 s). A deck's
# `.lib KITLIB SECTION` line is pointed at a file in its own run folder that
# holds that one section exactly as the kit writes it, with the section's
# relative includes made absolute: the same model files, read once. The
# measures are the same to the last printed digit (tests/framework.test,
# kit-2.*), and a designer who writes the kit's own .lib line gets them too.

# section: the text of SECTION of the kit's combined library (.lib to .endl),
# includes absolute; "" when the library has no such section.
proc ::silt::kit::section {name} {
    variable sections
    set lib [::silt::util::kitfile libs.tech/combined/sky130.lib.spice]
    if {![info exists sections]} {
        set sections {}
        set dir [file dirname $lib]
        set cur ""
        foreach line [split [::silt::util::readfile $lib] \n] {
            if {$cur eq "" && [regexp {^\.lib\s+(\S+)\s*$} $line -> cur]} { set body [list $line]; continue }
            if {$cur eq ""} continue
            if {[regexp {^\.include\s+(\S+)\s*$} $line -> inc] && [file pathtype $inc] eq "relative"} {
                set line ".include [file join $dir $inc]"
            }
            lappend body $line
            if {[regexp {^\.endl\M} $line]} { dict set sections $cur [join $body \n]\n; set cur "" }
        }
    }
    expr {[dict exists $sections $name] ? [dict get $sections $name] : ""}
}

# one_section: the deck TEXT with each `.lib KITLIB SECTION` line pointed at
# DIR/sky130.SECTION.lib.spice (written there: the kit's section, see
# above). A .lib line naming another file, or a section the kit does not
# have, is left as it is. Results: the deck.
proc ::silt::kit::one_section {text dir} {
    set lib [file normalize [::silt::util::kitfile libs.tech/combined/sky130.lib.spice]]
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.lib\s+(\S+)\s+(\S+)\s*$} $line -> f name]
            && [file normalize $f] eq $lib && [set body [section $name]] ne ""} {
            set one [file join $dir sky130.$name.lib.spice]
            ::silt::util::writefile $one "* the $name section of $lib, its includes absolute\n* (ngspice reads every section of a .lib file: lib/silt/kit.tcl)\n$body"
            set line ".lib $one $name"
        }
        lappend out $line
    }
    return [join $out \n]
}

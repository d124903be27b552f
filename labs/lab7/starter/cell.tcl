# cell.tcl -- your lab-7 mixer core, drawn in Magic from params.tcl.
# Runs inside Magic (sky130A) with lib/silt/layout.tcl sourced; ::lab7::params
# holds the dict of params.tcl. ::lab7::draw must draw the cell named by
# `cell' and return its name. The procs of lib/silt/layout.tcl (mos, mim,
# stack, r, pin, ...) draw fingered FETs with rings, MIMs and via stacks;
# the kit's resistors come from magic::gencell_makecell. Pins: rf lop lon
# ifp ifn ib vdd vss, in that order (`pin' numbers ports in call order).
namespace eval ::silt::layout::mag {}
namespace eval ::lab7 {}

proc ::lab7::draw {} {
    variable params
    set top [dict get $params cell]
    ::silt::layout::mag::newcell $top
    # TODO: devices, wiring. Until then: the eight pins on met4, nothing else.
    set x 0
    foreach n {rf lop lon ifp ifn ib vdd vss} {
        ::silt::layout::mag::r m4 $x 0 [expr {$x+1}] 1
        ::silt::layout::mag::pin $n m4 $x 0 [expr {$x+1}] 1
        set x [expr {$x+3}]
    }
    return $top
}

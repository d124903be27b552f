# cell.tcl -- lab 5 STARTER: your input cell in Magic, from params.tcl.
# Run it through the same flow as the reference:
#   tclsh labs/lab5/ref/flow.tcl -layout DIR      (DIR holds this file and params.tcl)
# The flow calls ::lab5::draw inside Magic and expects the cell named by
# `cell' in params.tcl, with ports PAD VDD VSS NT LNA_G LNA_S LNA_D.
# Generators you may call (lib/silt/layout.tcl, ::silt::layout::mag):
#   org x y                  origin for the following calls
#   mos TYPE w l nf ?ring_d D? ?tie 1?   fingered nfet/nfetlvt/pfet with ring
#   diode pdiode|ndiode wf lf nfing      striped diode with taps
#   dnw_pocket x1 y1 x2 y2   deep n-well, n-well ring, n+ taps around a box
#   mim w l                  cap_mim_m3_1 (met3 bottom, met4 top)
#   stack from to x1 y1 x2 y2            via stack between two metals
#   r LAYER x1 y1 x2 y2 ; pin NAME LAYER x1 y1 x2 y2
# and layout/spiral_gen.tcl's spiral_draw NAME for the tank spiral.
# Floorplan (um) of the reference, for orientation: spiral centred at 0 0
# (guard ring ~165 um half size); diodes, DNW pocket and LNA device in a
# column at x -315..-230; the clamp below y -185; VDD/VSS rails on met3.
namespace eval ::lab5 {}
proc ::lab5::draw {} {
    variable root; variable params; variable fault
    set P $params
    set top [dict get $P cell]
    source [file join $root layout spiral_gen.tcl]
    spiral_draw [dict get $P spiral]
    ::silt::layout::mag::newcell $top
    magic::box 0 0 0 0
    magic::getcell [dict get $P spiral] child 0 0 parent 0 0
    # --- rails: TODO place VDD and VSS on met3 and make them pins
    # --- Dp1 (pd2nw, anode PAD, cathode VDD): TODO
    #     ::silt::layout::mag::org X Y ; ::silt::layout::mag::diode pdiode ...
    # --- DNW pocket with Dn1 (pw2nd, cathode PAD, anode NT) and the tank MIM: TODO
    #     keep Dn1 >= 1.37 um inside the DNW (layout check dnw_dn1)
    # --- NT to the spiral's outer terminal (met5, x = -term): TODO
    # --- LNA input device, ground ring <= 1 um from the outer sources: TODO
    # --- RC clamp (R, MIM, inverter, big nfet): TODO
    # --- pins PAD VDD VSS NT LNA_G LNA_S LNA_D: TODO
    return $top
}

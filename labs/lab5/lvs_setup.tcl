# lvs_setup.tcl -- lab 5 netgen setup: the spiral helper's lvs/spiral_setup.tcl
# (the kit's sky130A setup, then res_generic_m4/m5 W and L at 1% instead of
# the kit's 10.0), then the other metal resistors the same way.
# The kit's own tolerances already hold the lab-5 devices tightly (read from
# $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl): FETs W/L 1%, MIM
# W/L 1%, diodes area/perim 2%, xhigh_po L 1% (W 7%, see the kit's comment).
# Note (measured): re-issuing `property ... tolerance' on FET classes here
# stopped netgen from merging fingers of either source/drain orientation
# (8 fingers -> 2 devices, LVS fails), so FET classes are left as the kit sets them.
#   netgen -batch lvs "lay.spice cell" "sch.spice cell" labs/lab5/ref/lvs_setup.tcl out.txt
# netgen reads this file without setting [info script]: the repository is
# found from SILT_ROOT (flow.tcl sets it), else from the working folder.
if {[info exists ::env(SILT_ROOT)]} { set _root $::env(SILT_ROOT) } else { set _root [pwd] }
set _ss [file join $_root lvs spiral_setup.tcl]
if {![file exists $_ss]} { error "lvs_setup.tcl: $_ss not found (set SILT_ROOT to the repository)" }
source $_ss
foreach dev {sky130_fd_pr__res_generic_l1 sky130_fd_pr__res_generic_m1 sky130_fd_pr__res_generic_m2
             sky130_fd_pr__res_generic_m3} {
    foreach c {-circuit1 -circuit2} {
        catch {property "$c $dev" tolerance {l 0.01} {w 0.01}}
    }
}
# res_xhigh_po_0p35: Magic writes only l= (its width is fixed by the model
# name, and the device rule only accepts 0.34 < w < 0.36); the schematic
# symbol also writes W=0.35, which netgen reports as "no matching property".
foreach c {-circuit1 -circuit2} {
    catch {property "$c sky130_fd_pr__res_xhigh_po_0p35" delete w}
}

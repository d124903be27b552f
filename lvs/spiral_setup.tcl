# SILT netgen setup for spirals: the kit's sky130A setup, then res_generic
# W and L compared at 1% (the kit's 10% let l=40000 pass against 2902;
# shared/notes/toolchain.md). Sourced by netgen as the setup file:
#   netgen -batch lvs "lay.spice NAME" "ref.spice NAME" lvs/spiral_setup.tcl out.txt
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
source [file join $pdk sky130A libs.tech netgen sky130A_setup.tcl]
foreach dev {sky130_fd_pr__res_generic_m5 sky130_fd_pr__res_generic_m4} {
    foreach c {-circuit1 -circuit2} {
        catch {property "$c $dev" tolerance {l 0.01} {w 0.01}}
    }
}

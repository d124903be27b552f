# Lab 5 reference input cell: the parameters the layout is built from.
# A Tcl dict (data). Source of each value in the comment next to it.
# lab 1 (labs/lab1/ref) did not exist when this was written: the clamp is
# taken from labs/lab4/ref/clamp.sch, the tank from labs/lab4/ref/esd_tank.sch,
# the LNA device from docs/milestone1.md section 1 (labs/lab2/ref was empty).
# flow.tcl prints these sources and compares them with the lab schematics
# it finds (::lab5::sync).
cell   input_cell
spiral spiral_n2p5_w30_s2_d300   ;# labs/lab4/ref/esd_tank.sch L1
tank_mim {w 16 l 16}         ;# case broken: tank re-centred too high
# pad diodes: striped, sized here for 300 fF at 0.6 V reverse (tt, kit
# models: pd2nw 0.592 fF/um2 + 0.083 fF/um, pw2nd 1.037 fF/um2 + 0.036 fF/um,
# measured in /tmp by an ngspice .ac; see handout) and so that the drawn
# perimeter keeps the 1.33 A pulse under 10 mA/um (layout check).
dp1 {wf 6 lf 20 nfing 4}         ;# area 480 um2, perim 208 um: ~301 fF
dn1 {wf 4.2 lf 17 nfing 4}       ;# area 285.6 um2, perim 169.6 um: ~302 fF
lna {w 5 l 0.15 nf 40 ring_d 0.4} ;# milestone 1 section 1 (40 x 5 um); Kojima Fig. 1 D = 0.4 um
clamp {
    r_l 70                       ;# res_xhigh_po_0p35 L = 70 um (lab4 clamp.sch R1)
    c_w 31.5                     ;# cap_mim_m3_1 31.5 x 31.5 um (C1)
    inv_p {w 5 nf 40}            ;# pfet_01v8 W = 200 um (M1: 40 um nf 8 x mult 5)
    inv_n {w 5 nf 8}             ;# nfet_01v8 W = 40 um (M2)
    big {w 5 nf 80 rows 10}      ;# nfet_01v8 W = 4000 um (M3: 40 um nf 8 x mult 100)
}

# Lab 5 reference input cell: the parameters the layout is built from.
# A Tcl dict (data). Source of each value in the comment next to it.
# The clamp is labs/lab4/ref/clamp.sch, the tank labs/lab4/ref/esd_tank.sch
# (MIM re-centred on the extracted cell), the LNA input device labs/lab2/ref/lna.sch M1.
# flow.tcl prints these sources and compares them with the lab schematics
# it finds (::lab5::sync).
cell   input_cell
spiral spiral_n1p5_w60_s2_d450   ;# labs/lab4/ref/esd_tank.sch L1 (lab 4's 1.5-turn 60 um spiral: 1.1 ohm R_dc keeps ND under 5 V)
tank_mim {w 12.5 l 40}           ;# lab 4 C1 is 30.6 x 30.6; here tall beside Dn1 so the DNW pocket holds the ring and the MIM only (its p-well/DNW junction, 2683 um2 in the extraction, is tank C with a wide corner spread); re-centred on the EXTRACTED f0 (tt 2.671, ss 2.586, ff 2.766 GHz; 12.3 left nf_added_tank 0.799 dB at tt)
# pad diodes: striped, sized here for 300 fF at 0.6 V reverse (tt, kit
# models: pd2nw 0.592 fF/um2 + 0.083 fF/um, pw2nd 1.037 fF/um2 + 0.036 fF/um,
# measured in /tmp by an ngspice .ac; see handout) and so that the drawn
# perimeter keeps the 1.33 A pulse under 10 mA/um (layout check).
dp1 {wf 6 lf 20 nfing 4}         ;# area 480 um2, perim 208 um: ~301 fF
dn1 {type mvndiode wf 7.01 lf 39.23 nfing 4} ;# diode_pw2nd_11v0 (lab 4 esd_tank.sch D2): area 1100 um2, perim 370 um (kit rs_int 981 ohm*um2: 0.89 ohm); wf: contact pitch 0.6 on the grid
lna {w 10 l 0.15 nf 70 ring_d 0.4} ;# labs/lab2/ref/lna.sch M1: W = 700 um, 70 x 10 um fingers; Kojima Fig. 1 D = 0.4 um
clamp {
    r_l 70                       ;# res_xhigh_po_0p35 L = 70 um (lab4 clamp.sch R1)
    c_w 31.5                     ;# cap_mim_m3_1 31.5 x 31.5 um (C1)
    inv_p {w 5 nf 80}            ;# pfet_01v8 W = 400 um (lab 4 clamp.sch M1: 40 um nf 8 x mult 10)
    inv_n {w 5 nf 8}             ;# nfet_01v8 W = 40 um (M2)
    big {w 5 nf 80 rows 10 cols 2} ;# nfet_01v8 W = 8000 um (lab 4 clamp.sch M3: 40 um nf 8 x mult 200)
}

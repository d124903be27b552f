# Lab 7 reference mixer: the sizes the schematic (mksch.tcl) and the layout
# (cell.tcl) are both built from. A Tcl dict (data); why each value: docs/milestone7.md.
cell   mixer7
m1     {w 5 l 0.15 nf 32}    ;# RF transconductor, W = 160 um (5 um fingers), ~1.3 mA at ib = 100 uA
mb     {w 4 l 0.15 nf 2}     ;# bias mirror device, W = 8 um: M1/Mb = 20 (short-L mirror gives ~13)
msw    {w 4 l 0.15 nf 10}    ;# each switch, W = 40 um: switches fully at 0.3 V peak LO per side
rl     {l 1.5}               ;# load: res_high_po_2p85, L = 1.5 um: ~315 ohm each
rt     {l 0.75 n 2}          ;# input termination: 2 x res_high_po_5p73 L = 0.75 um in parallel: ~55 ohm
rb     {l 3.5}               ;# gate feed: res_xhigh_po_0p35, L = 3.5 um: ~21 kohm
cin    {w 20 l 20}           ;# RF coupling MIM, ~0.8 pF (~74 ohm at 2.7 GHz, against ~1 kohm of Cgs)
cl     {w 22 l 22}           ;# IF filter MIM across ifp-ifn, ~1 pF: IF pole ~250 MHz, LO at IF -> ~60 mV

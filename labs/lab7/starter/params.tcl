# Lab 7 starter: the sizes your schematic and your layout are built from.
# A Tcl dict (data). Replace each value by the one your hand analysis gives
# (handout.md, "What to derive"); keep one source of sizes for both views.
cell   mixer7
m1     {w 5 l 0.15 nf 8}     ;# RF transconductor: finger width, length, fingers (even)
mb     {w 4 l 0.15 nf 2}     ;# bias mirror device
msw    {w 4 l 0.15 nf 2}     ;# each switch
rl     {l 1.5}               ;# load: res_high_po_2p85 length (um)
rt     {l 0.75 n 2}          ;# input termination: n x res_high_po_5p73 of length l in parallel
rb     {l 3.5}               ;# gate feed: res_xhigh_po_0p35 length (um)
cin    {w 10 l 10}           ;# RF coupling MIM (um)
cl     {w 10 l 10}           ;# IF filter MIM across ifp-ifn (um)

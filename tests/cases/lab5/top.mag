magic
tech sky130A
timestamp 0
<< nmoslvt >>
rect 100 0 115 500
<< ndiff >>
rect 71 0 100 500
rect 115 0 144 500
<< psubdiff >>
rect 11 -100 31 600
rect 184 -100 204 600
<< dnwell >>
rect -1000 -3000 1000 -1000
<< ndiode >>
rect -500 -2500 500 -1500
<< mimcap >>
rect -300 -2400 300 -1600
use spiral_n1_w10_s2_d50 L1
timestamp 0
transform 1 0 5000 0 1 0
box -3500 -3500 3500 3500
<< end >>

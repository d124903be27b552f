magic
tech sky130A
magscale 1 2
timestamp 0
<< metal5 >>
rect -5000 -5000 5000 5000
<< psubdiff >>
rect -7240 -7240 7240 -7000
rect -7240 7000 -400 7240
rect 400 7000 7240 7240
rect -7240 -7000 -7000 7000
rect 7000 -7000 7240 7000
<< end >>

# SILT datasheet: the tank spiral's effective L and Q against frequency
# (model of lib/silt/spiral.tcl, one-port: p2 and substrate grounded).
# gnuplot -e "dat='spiral.dat';out='x.png';ttl='..'" spiral.gp
# Data: f_ghz l_eff_nh q l_sheet_nh (one header line), written by the sheet.
set terminal pngcairo size 1100,420 font "DejaVu Sans,10" linewidth 1.5 noenhanced
set output out
set multiplot layout 1,2 title ttl font ",11"
set grid lc rgb "#dddddd"
set xlabel "frequency (GHz)"
set xrange [0.5:4.5]
set bmargin 7
set arrow 1 from 2.7, graph 0 to 2.7, graph 1 nohead lc rgb "#999999" dt 2
set key below horizontal font ",9" samplen 2
set title "inductance"
set ylabel "L (nH)"
plot dat skip 1 u 1:2 w l lc rgb "#000000" t "L_eff = -1/(w Im Y11)", dat skip 1 u 1:4 w l lc rgb "#1f5fbf" dt 2 t "L, current sheet (Mohan 1999)"
set title "quality factor"
set ylabel "Q = -Im Y11 / Re Y11"
plot dat skip 1 u 1:3 w l lc rgb "#000000" t "Q"
unset multiplot

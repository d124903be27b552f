# SILT datasheet: pad voltage in the four ESD-stress modes at tt.
# gnuplot -e "d1='dir';d4='dir';d5='dir';out='x.png'" pulse.gp  (each dir holds pulse_{pd,ps,nd,ns}.dat)
# Data: plot_pulse.spice (time in s, v_pad, one header line).
set terminal pngcairo size 1100,760 font "DejaVu Sans,10" linewidth 1.5 noenhanced
set output out
set multiplot layout 2,2 title "pad voltage, 1.33 A trapezoid (10 ns rise, 100 ns flat, 10 ns fall) into the pad, tt, 27 C" font ",11"
set grid lc rgb "#dddddd"
set xrange [0:130]
set xlabel "time (ns)"
set ylabel "V(pad) (V)"
set key horizontal font ",9" maxrows 2 samplen 2
set style line 1 lc rgb "#7f7f7f"
set style line 4 lc rgb "#1f5fbf"
set style line 5 lc rgb "#c0392b" dt 2
set style line 9 lc rgb "#555555" dt 3 lw 1
set key top center
set yrange [-1:7.5]
set title "PD: +pulse, VDD grounded, VSS floating"
plot d1."/pulse_pd.dat" skip 1 u ($1*1e9):2 w l ls 1 t "lab 1 diodes+clamp (sch)", d4."/pulse_pd.dat" skip 1 u ($1*1e9):2 w l ls 4 t "lab 4 tank (sch)", d5."/pulse_pd.dat" skip 1 u ($1*1e9):2 w l ls 5 t "lab 5 cell (ext)", 5 w l ls 9 t "limit |V| <= 5 V"
set title "PS: +pulse, VSS grounded, VDD floating"
plot d1."/pulse_ps.dat" skip 1 u ($1*1e9):2 w l ls 1 t "lab 1 diodes+clamp (sch)", d4."/pulse_ps.dat" skip 1 u ($1*1e9):2 w l ls 4 t "lab 4 tank (sch)", d5."/pulse_ps.dat" skip 1 u ($1*1e9):2 w l ls 5 t "lab 5 cell (ext)", 5 w l ls 9 t "limit |V| <= 5 V"
set key bottom center
set yrange [-11.5:2]
set title "ND: -pulse, VDD grounded, VSS floating"
plot d1."/pulse_nd.dat" skip 1 u ($1*1e9):2 w l ls 1 t "lab 1 diodes+clamp (sch)", d4."/pulse_nd.dat" skip 1 u ($1*1e9):2 w l ls 4 t "lab 4 tank (sch)", d5."/pulse_nd.dat" skip 1 u ($1*1e9):2 w l ls 5 t "lab 5 cell (ext)", -5 w l ls 9 t "limit |V| <= 5 V"
set title "NS: -pulse, VSS grounded, VDD floating"
plot d1."/pulse_ns.dat" skip 1 u ($1*1e9):2 w l ls 1 t "lab 1 diodes+clamp (sch)", d4."/pulse_ns.dat" skip 1 u ($1*1e9):2 w l ls 4 t "lab 4 tank (sch)", d5."/pulse_ns.dat" skip 1 u ($1*1e9):2 w l ls 5 t "lab 5 cell (ext)", -5 w l ls 9 t "limit |V| <= 5 V"
unset multiplot

# SILT datasheet: tank impedance |Z| and phase against frequency.
# gnuplot -e "s_tt='..';s_ss=..;s_ff=..;e_tt=..;e_ss=..;e_ff=..;out='x.png'" tank_z.gp
# Data: plot_tank_z.spice (frequency in Hz, ztank_ohm ztank_deg zpad_ohm, one header line).
set terminal pngcairo size 1100,460 font "DejaVu Sans,10" linewidth 1.5
set output out
set multiplot layout 1,2 title "LC tank impedance Z_{tank} = V(nt)/I(Dn1), pad 0.6 V, VDD 1.2 V, 27 C (solid: lab 4 schematic, dashed: lab 5 extracted)" font ",11"
set grid lc rgb "#dddddd"
set xrange [1:5]
set xlabel "frequency (GHz)"
set bmargin 7
set object 1 rect from 2.565, graph 0 to 2.835, graph 1 behind fc rgb "#eef3ff" fs solid noborder
set label 1 "graded f_0 band\n2.565-2.835 GHz" at 2.7, graph 0.08 center font ",8"
set key below horizontal font ",9" maxrows 2 samplen 2
set logscale y
set ylabel "|Z_{tank}| (ohm)"
set title "magnitude"
plot s_tt skip 1 u ($1/1e9):2 w l lc rgb "#000000" t "sch tt", s_ss skip 1 u ($1/1e9):2 w l lc rgb "#1f5fbf" t "sch ss", s_ff skip 1 u ($1/1e9):2 w l lc rgb "#c0392b" t "sch ff", \
     e_tt skip 1 u ($1/1e9):2 w l lc rgb "#000000" dt 2 t "ext tt", e_ss skip 1 u ($1/1e9):2 w l lc rgb "#1f5fbf" dt 2 t "ext ss", e_ff skip 1 u ($1/1e9):2 w l lc rgb "#c0392b" dt 2 t "ext ff"
unset logscale y
set ylabel "phase of Z_{tank} (deg)"
set title "phase (+90: inductive, -90: capacitive)"
set yrange [-100:100]
set ytics 30
plot s_tt skip 1 u ($1/1e9):3 w l lc rgb "#000000" t "sch tt", s_ss skip 1 u ($1/1e9):3 w l lc rgb "#1f5fbf" t "sch ss", s_ff skip 1 u ($1/1e9):3 w l lc rgb "#c0392b" t "sch ff", \
     e_tt skip 1 u ($1/1e9):3 w l lc rgb "#000000" dt 2 t "ext tt", e_ss skip 1 u ($1/1e9):3 w l lc rgb "#1f5fbf" dt 2 t "ext ss", e_ff skip 1 u ($1/1e9):3 w l lc rgb "#c0392b" dt 2 t "ext ff"
unset multiplot

# SILT datasheet: S21, S11 and NF of the LNA against frequency at tt/ss/ff.
# gnuplot -e "tt='..';ss='..';ff='..';out='x.png';ttl='..'" lna_sp.gp
# Data: plot_lna_sp.spice (frequency in Hz, s21_db s11_db nf_db, one header line).
set terminal pngcairo size 1200,460 font "DejaVu Sans,10" linewidth 1.5 noenhanced
set output out
set multiplot layout 1,3 title ttl font ",12"
set grid lc rgb "#dddddd"
set xrange [2:3.4]
set xtics 0.2
set xlabel "frequency (GHz)"
set bmargin 7
set key below horizontal samplen 2 font ",9" maxrows 2
# 2.6-2.8 GHz: the band of the S11 row; limits dashed
set object 1 rect from 2.6, graph 0 to 2.8, graph 1 behind fc rgb "#eef3ff" fs solid noborder
set style line 1 lc rgb "#000000" dt 1
set style line 2 lc rgb "#1f5fbf" dt 1
set style line 3 lc rgb "#c0392b" dt 1
set style line 9 lc rgb "#777777" dt 2 lw 1
set title "S21 (dB)"
set ylabel "S21 (dB)"
plot tt skip 1 u ($1/1e9):2 w l ls 1 t "tt", ss skip 1 u ($1/1e9):2 w l ls 2 t "ss", ff skip 1 u ($1/1e9):2 w l ls 3 t "ff", \
     12 w l ls 9 t "limit tt, ff >= 12", 8 w l ls 9 dt 3 t "limit ss >= 8"
set title "S11 (dB)"
set ylabel "S11 (dB)"
plot tt skip 1 u ($1/1e9):3 w l ls 1 t "tt", ss skip 1 u ($1/1e9):3 w l ls 2 t "ss", ff skip 1 u ($1/1e9):3 w l ls 3 t "ff", \
     (x >= 2.6 && x <= 2.8 ? -10 : 1/0) w l ls 9 lw 2 t "limit <= -10 (2.6-2.8 GHz)"
set title "noise figure (dB, T0 = 290 K)"
set ylabel "NF (dB)"
plot tt skip 1 u ($1/1e9):4 w l ls 1 t "tt", ss skip 1 u ($1/1e9):4 w l ls 2 t "ss", ff skip 1 u ($1/1e9):4 w l ls 3 t "ff", \
     3.5 w l ls 9 t "nf_esd limit <= 3.5 (with ESD network)"
unset multiplot

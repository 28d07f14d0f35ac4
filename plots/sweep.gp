# sweep.gp: held difference against input power (make sweep's sweep.dat)
# gnuplot -e "dat='...'; out='...'; run='...'; failed='...'" plots/sweep.gp
set terminal pngcairo size 640,400 font ",9" noenhanced
set output out
set title "rx500 at tt, 27 C, 1.8 V: held difference against input power\n".run
set xlabel "available input power (dBm)"
set ylabel "held difference, right sign (mV)"
set xrange [-92:-18]
set grid
set yrange [*<0:95]
set key top right opaque
if (strlen(failed) > 0) { set label "bench failed at ".failed." dBm" at graph 0.02, graph 0.95 }
plot dat using 1:($2 == 0 ? $3 : 1/0) with linespoints pt 7 lc rgb "#1f5fa0" title "bit 0, decoded", \
     dat using 1:($2 == 0 ? $4 : 1/0) with linespoints pt 5 lc rgb "#c03020" title "bit 1, decoded", \
     dat using 1:($2 > 0 ? $3 : 1/0) with points pt 6 ps 1.5 lc rgb "#1f5fa0" title "bit 0, bit errors in the run", \
     dat using 1:($2 > 0 ? $4 : 1/0) with points pt 4 ps 1.5 lc rgb "#c03020" title "bit 1, bit errors in the run", \
     30 with lines dt 2 lc rgb "#000000" title "30 mV (held_difference row)"

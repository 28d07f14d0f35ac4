# tau.gp: build-up constant against tail code at f1 and f2 (the tau bench's tau_codes.dat)
# gnuplot -e "dat='...'; out='...'; run='...'; code=N; target=NS" plots/tau.gp
set terminal pngcairo size 640,400 font ",9" noenhanced
set output out
set title "build-up constant against tail code, tt, 27 C, 1.8 V\n".run
set xlabel "tail code"
set ylabel "tau (ns)"
set logscale y
set format y "%g"
set xrange [0:63]
set yrange [20:2000]
set ytics (20, 50, 100, 200, 500, 1000, 2000)
set grid
set key top right opaque
set arrow from code, graph 0 to code, graph 1 nohead dt 2 lc rgb "#606060"
set label sprintf("trimmed code %d", code) at code, graph 0.06 offset 0.5,0
# the two lie within a few per cent (the S2 step's balance): f1 as open circles over f2's line
plot dat using 1:($3 > 0 ? 1e3/$3 : 1/0) with lines lw 1.5 lc rgb "#c03020" title "f2 code, s2 = 1", \
     dat using 1:($2 > 0 ? 1e3/$2 : 1/0) with points pt 6 ps 0.8 lc rgb "#1f5fa0" title "f1 code, s2 = 0", \
     target with lines dt 3 lc rgb "#000000" title sprintf("trim target %g ns", target)

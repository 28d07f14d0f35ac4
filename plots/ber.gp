# ber.gp: bit error rate against input power, the model's estimate (build/model/ber.dat:
# rate_kbps pin_dbm bits errors ber). A point without errors is drawn at 1/bits, as a bound.
# gnuplot -e "dat='...'; out='...'; run='...'" plots/ber.gp
set terminal pngcairo size 640,400 font ",9"
set output out
set title "bit error rate against input power: estimate, model\n".run noenhanced
set xlabel "available input power (dBm)"
set ylabel "bit error rate"
set logscale y
set format y "10^{%L}"
set grid
set yrange [*:1]
set offsets 0, 0, 0, graph 0.05
set key top right opaque noenhanced
plot dat using 2:(($1 == 500 && $4 > 0) ? $5 : 1/0) with linespoints pt 7 lc rgb "#1f5fa0" title "500 kb/s", \
     dat using 2:(($1 == 500 && $4 == 0) ? 1.0/$3 : 1/0) with points pt 11 lc rgb "#1f5fa0" title "500 kb/s, no errors (below 1/bits)", \
     dat using 2:(($1 == 250 && $4 > 0) ? $5 : 1/0) with linespoints pt 5 lc rgb "#c03020" title "250 kb/s", \
     dat using 2:(($1 == 250 && $4 == 0) ? 1.0/$3 : 1/0) with points pt 11 lc rgb "#c03020" title "250 kb/s, no errors (below 1/bits)"

# envelope.gp: tank envelope, held voltages and strobes of rx500's decoded pattern
# gnuplot -e "dat='...'; out='...'; run='...'" plots/envelope.gp (plots/plots.tcl sets them)
set terminal pngcairo size 640,400 font ",9" noenhanced
set output out
set multiplot layout 2,1 title head.", 27 C, 1.8 V, pattern 1 0 1\n".run
set lmargin 9
set rmargin 3
set grid
set xrange [0:6.3]
set format x ""
set ylabel "differential peak in 2 ns (mV)"
unset key
set logscale y
set format y "%g"
plot dat using ($1/1e3):2 with lines lw 1 lc rgb "#1f5fa0" notitle
unset logscale y
set format x "%g"
set xlabel "time (us)"
set ylabel "V"
set yrange [-0.05:2.5]
set ytics 0, 0.3, 1.8
set key top left horizontal
plot dat using ($1/1e3):3 with lines lw 1.5 lc rgb "#c03020" title "h1", \
     dat using ($1/1e3):4 with lines lw 1.5 lc rgb "#208040" title "h2", \
     dat using ($1/1e3):5 with lines lw 1 lc rgb "#808080" title "valid", \
     dat using ($1/1e3):6 with lines lw 1 dt 2 lc rgb "#000000" title "data"
unset multiplot

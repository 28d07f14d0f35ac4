# bank.gp: tank resonance against bank code (the bank bench's bank.dat, from bank_codes.txt)
# gnuplot -e "dat='...'; out='...'; run='...'; code=N" plots/bank.gp
set terminal pngcairo size 640,400 font ",9" noenhanced
set output out
set title sprintf("tank resonance against bank code, tt, 27 C, 1.8 V, tail code %d\n", code).run
set xlabel "bank code"
set ylabel "f (MHz)"
set xrange [0:127]
set grid
set key top right opaque
# the band and the two tones of the specification
plot dat using 1:2 with linespoints pt 7 ps 0.4 lc rgb "#1f5fa0" title "resonance (AC, sample bias)", \
     902 with lines dt 2 lc rgb "#808080" title "902 and 928 MHz", \
     928 with lines dt 2 lc rgb "#808080" notitle, \
     911 with lines dt 3 lc rgb "#c03020" title "911 and 919 MHz", \
     919 with lines dt 3 lc rgb "#c03020" notitle

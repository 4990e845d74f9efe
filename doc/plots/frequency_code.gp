load dir."common.gp"
set xlabel "Trim code"
set ylabel "Frequency (MHz)"
set format y "%.1f"
set xrange [0:63]
set xtics 0, 8, 63
set key top left Left reverse box opaque samplen 2
plot '+' using 1:(low):(high) with filledcurves fc rgb "#dddddd" fs solid noborder \
         title sprintf("trim window %.2f to %.2f MHz", low, high), \
     target with lines ls 4 title sprintf("target %.2f MHz", target), \
     data_slow using 1:2 with linespoints ls 1 pt 7 ps 0.4 title "slow", \
     data_tt using 1:2 with linespoints ls 3 pt 7 ps 0.4 title "tt", \
     data_fast using 1:2 with linespoints ls 2 pt 7 ps 0.4 title "fast"

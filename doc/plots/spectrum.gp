load dir."common.gp"
set xlabel sprintf("Frequency (MHz), f0 = %.3f MHz, Hann window over %d cycles", f_mhz, cycles)
set ylabel "Level (dBc)"
set xrange [0:10.5 * f_mhz]
set yrange [floor_dbc:10]
set ytics 20
plot data using 1:2 with lines ls 1 title "Vo1", \
     data using 1:3 with lines ls 2 title "Vo2", \
     peaks using 1:2 with points ls 1 pt 7 ps 0.6 notitle, \
     peaks using 1:3 with points ls 2 pt 7 ps 0.6 notitle

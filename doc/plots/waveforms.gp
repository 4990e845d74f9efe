load dir."common.gp"
set xlabel "Time (us)"
set ylabel "Voltage (V)"
set label 1 sprintf("f = %.3f MHz", f_mhz) at graph 0.02, graph 0.95 left
plot data using 1:2 with lines ls 1 title "Vo1", \
     data using 1:3 with lines ls 2 title "Vo2"

load dir."common.gp"
set xlabel "Code"
set ylabel "DNL (LSB)"
set xrange [0:64]
set xtics 0, 8, 64
set yrange [-0.6:0.6]
set ytics 0.1
set format y "%.1f"
plot for [column = 4:3 + samples] data using 1:column with points ls 1 pt 7 ps 0.3 \
         title (column == 4 ? "each run" : ""), \
     data using 1:2 with lines ls 3 title "least and greatest of the runs", \
     data using 1:3 with lines ls 3 notitle, \
     0.5 with lines ls 4 title "limits -0.5 and 0.5 LSB", \
     -0.5 with lines ls 4 notitle

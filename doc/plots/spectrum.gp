load dir."common.gp"
set terminal pngcairo size 720,(panels == 1 ? 400 : 640) font "DejaVu Sans,9" linewidth 1.2
set output output
unset title
set multiplot layout panels,1 title label noenhanced
set ylabel "Level (dBc)"
set yrange [floor_dbc:10]
set ytics 20

do for [panel = 1:panels] {
    f_mhz = value(sprintf("f_mhz_%d", panel))
    set xlabel sprintf("Frequency (MHz), f0 = %.3f MHz, Hann window over %d cycles", \
        f_mhz, value(sprintf("cycles_%d", panel)))
    set xrange [0:10.5 * f_mhz]
    data = value(sprintf("data_%d", panel))
    peaks = value(sprintf("peaks_%d", panel))
    plot data using 1:2 with lines ls 1 title "Vo1", \
         data using 1:3 with lines ls 2 title "Vo2", \
         peaks using 1:2 with points ls 1 pt 7 ps 0.6 notitle, \
         peaks using 1:3 with points ls 2 pt 7 ps 0.6 notitle
}
unset multiplot

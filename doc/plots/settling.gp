load dir."common.gp"
set terminal pngcairo size 960,360 font "DejaVu Sans,9" linewidth 1.2
set output output
unset title
set multiplot layout 1,panels title label noenhanced
set xlabel "Time from EN (us)"
set ylabel "Swing of each cycle (mV)"
set key top right Left reverse box opaque samplen 2
set logscale y
set yrange [20:1000]
set ytics ("20" 20, "50" 50, "100" 100, "200" 200, "500" 500, "1000" 1000)

do for [panel = 1:panels] {
    startup = value(sprintf("startup_us_%d", panel))
    settle = value(sprintf("settle_us_%d", panel))
    vo1_mv = value(sprintf("vo1_mv_%d", panel))
    vo2_mv = value(sprintf("vo2_mv_%d", panel))
    vo1 = value(sprintf("vo1_%d", panel))
    vo2 = value(sprintf("vo2_%d", panel))
    set title sprintf("f = %.3f MHz", value(sprintf("f_mhz_%d", panel)))
    set xrange [0:value(sprintf("stop_us_%d", panel))]
    set arrow 1 from startup, graph 0 to startup, graph 1 nohead lc rgb "#555555" dt 3
    set arrow 2 from settle, graph 0 to settle, graph 1 nohead lc rgb "#555555" dt 3
    set label 1 sprintf("start-up %.2f us", startup) at startup, graph 0.08 left offset 0.5, 0 front
    set label 2 sprintf("settled %.2f us", settle) at settle, graph 0.17 left offset 0.5, 0 front
    plot vo1 using 1:2 with linespoints ls 1 pt 7 ps 0.3 title "Vo1", \
         vo2 using 1:2 with linespoints ls 2 pt 7 ps 0.3 title "Vo2", \
         vo1_mv * 0.9 with lines lc rgb "#1f5fa8" dt 2 lw 0.8 title "settled swing, 10% either side", \
         vo1_mv * 1.1 with lines lc rgb "#1f5fa8" dt 2 lw 0.8 notitle, \
         vo2_mv * 0.9 with lines lc rgb "#c0392b" dt 2 lw 0.8 notitle, \
         vo2_mv * 1.1 with lines lc rgb "#c0392b" dt 2 lw 0.8 notitle
}
unset multiplot

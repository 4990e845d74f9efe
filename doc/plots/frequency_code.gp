load dir."common.gp"
set terminal pngcairo size 840,440 font "DejaVu Sans,9" linewidth 1.2
set output output
unset title
set multiplot title label noenhanced
set xlabel "Trim code"
set ylabel "Frequency (MHz)"
set xrange [0:71]
set xtics 0, 8, 63
# room over the highest curve for the kept settings
set offsets 0, 0, graph 0.1, 0
unset key
corner(i) = word("slow tt fast", i)
colour(i) = word("#1f5fa8 #2e8b3e #c0392b", i)

# a panel each range; columns after the code are CB 0 to 3 at slow, then tt, then fast
do for [range = 0:1] {
    set origin 0.5 * range, 0.14
    set size 0.5, 0.81
    set title value(sprintf("title_%d", range))
    target = value(sprintf("target_%d", range))
    low = value(sprintf("low_%d", range))
    high = value(sprintf("high_%d", range))
    code0 = value(sprintf("code0_%d", range))
    code63 = value(sprintf("code63_%d", range))
    data = value(sprintf("data_%d", range))
    ends = value(sprintf("ends_%d", range))
    kept(i) = value(sprintf("kept_%s_%d", corner(i), range))
    set format y (range == 0 ? "%.1f" : "%.2f")
    set arrow 1 from 0, code0 to 4, code0 nohead lw 2.5 lc rgb "#000000" front
    set arrow 2 from 59, code63 to 63, code63 nohead lw 2.5 lc rgb "#000000" front
    set label 1 sprintf("kept: CB %d at slow, CB %d at tt, CB %d at fast", kept(1), kept(2), kept(3)) \
        at graph 0.03, graph 0.95 left front
    plot '+' using 1:(low):(high) with filledcurves fc rgb "#dddddd" fs solid noborder, \
         target with lines ls 4, \
         for [i = 1:3] for [cb = 0:3] data using 1:(column(1 + 4 * (i - 1) + cb + 1)) with lines \
             lc rgb colour(i) lw (cb == kept(i) ? 2.2 : 0.6), \
         ends using 1:2:3 with labels left offset 0.6, 0 font ",8"
}

# one key for both panels along the bottom
set origin 0, 0
set size 1, 0.14
set margins 0, 0, 0, 0
unset title
unset label
unset arrow
unset border
unset tics
unset grid
unset xlabel
unset ylabel
set offsets 0, 0, 0, 0
set xrange [0:1]
set yrange [0:1]
set key center center vertical Left reverse noopaque nobox maxrows 3 samplen 2
plot NaN with filledcurves fc rgb "#dddddd" fs solid noborder title "trim window, 1.5% each side", \
     NaN with lines ls 4 title "target", \
     NaN with lines lc rgb "#000000" lw 2.5 title "bounds at codes 0 and 63", \
     for [i = 1:3] NaN with lines lc rgb colour(i) lw 2.2 title corner(i).", kept setting", \
     NaN with lines lc rgb "#888888" lw 0.6 title "other settings"
unset multiplot

# terminal and style shared by the datasheet plots
set terminal pngcairo size 640,400 font "DejaVu Sans,9" linewidth 1.2
set output output
set title label noenhanced
set grid lc rgb "#d0d0d0"
set key top right Left reverse box opaque samplen 2
set style line 1 lc rgb "#1f5fa8" lw 1.5
set style line 2 lc rgb "#c0392b" lw 1.5
set style line 3 lc rgb "#2e8b3e" lw 1.5
set style line 4 lc rgb "#555555" lw 1 dt 2

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set encoding utf8
set output output

set title "Differential swing of the integrators over whole transistor conversions"
set label 1 sprintf("Data: %s from make sweep, commit %s, %s corner.\n\
Whole transistor conversions with %s extracted.\n\
Settled values are read at the end of every phase, peaks include the edge spikes.", \
    sweep_table, commit, corner, extracted) at screen 0.01, 0.075 font ",7"
set bmargin 7
set xlabel "input (V)"
set ylabel "differential output (V)"
set xrange [0.15:1.55]
set yrange [*<-1.5:1.8<*]
set xtics 0.1
set ytics 0.3
set grid
set key top left maxrows 2 font ",8"

y1 = "#1f5fa8"
y2 = "#2e8b3c"

plot sweep_table using vin:y1_end_max smooth unique with linespoints lw 1.5 pt 5 ps 0.7 lc rgb y1 title "y1 settled, max and min", \
    '' using vin:y1_end_min smooth unique with linespoints lw 1.5 pt 5 ps 0.7 lc rgb y1 notitle, \
    '' using vin:y1_peak_max with points pt 6 ps 1.2 lc rgb y1 title "y1 peak", \
    '' using vin:y1_peak_min with points pt 6 ps 1.2 lc rgb y1 notitle, \
    '' using vin:y2_end_max smooth unique with linespoints dt 3 lw 1.5 pt 9 ps 0.7 lc rgb y2 title "y2 settled, max and min", \
    '' using vin:y2_end_min smooth unique with linespoints dt 3 lw 1.5 pt 11 ps 0.7 lc rgb y2 notitle, \
    1.2 with lines dt 2 lw 1.5 lc rgb "black" title "±1.2 V budget", \
    -1.2 with lines dt 2 lw 1.5 lc rgb "black" notitle

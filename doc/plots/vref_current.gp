set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set encoding utf8
set output output

set title "Mean VREF current over a whole transistor conversion"
set label 1 sprintf("Data: %s from make sweep, commit %s, %s corner.\n\
Whole transistor conversions with %s extracted.", sweep_table, commit, corner, extracted) \
    at screen 0.01, 0.05 font ",7"
set bmargin 6
set xlabel "input (V)"
set ylabel "VREF current (µA)"
set xrange [0.15:1.55]
set xtics 0.1
set grid
set nokey
set offsets 0, 0, graph 0.15, graph 0.15

plot sweep_table using vin:vref smooth unique with linespoints lw 1.5 pt 7 ps 0.8 lc rgb "#1f5fa8"

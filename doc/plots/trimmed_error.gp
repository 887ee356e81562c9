set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set encoding utf8
set output output

corners = "typical slow fast"
colors = "#1f5fa8 #2e8b3c #c0392b"
file(i) = sprintf("%s/%s/trimmed_error.txt", data, word(corners, i))

# WORST ERROR OF EACH CORNER
array worst[3]
do for [i = 1:3] {
    stats file(i) using 4 nooutput
    worst[i] = abs(STATS_min) > abs(STATS_max) ? STATS_min : STATS_max
}

set title "Trimmed error of the real-number model, every 1 mV"
set label 1 sprintf("Data: signoff sim signoff/artsig.toml model --corner C --samples 0, commit %s.\n\
Block runs at each corner with %s extracted and %s as schematics, no mismatch.\n\
Trimmed at 3.3 V and 27 C on the corner's process, words held at the corner's supply and temperature.", \
    commit, extracted, schematics) at screen 0.01, 0.075 font ",7"
set bmargin 7
set xlabel "input (V)"
set ylabel "error (mV)"
set xrange [0.2:1.5]
set yrange [*<-1.2:1.2<*]
set xtics 0.1
set ytics 0.25
set grid
set key at graph 0.5, 0.25 center center horizontal maxrows 2 font ",8"

# Half-transparent dots keep every corner in sight, and the key gets points of its own.
plot for [i = 1:3] file(i) using 1:4 with points pt 7 ps 0.3 lc rgb "#80" . word(colors, i)[2:] notitle, \
    for [i = 1:3] NaN with points pt 7 ps 1 lc rgb word(colors, i) \
        title sprintf("%s, worst %+.2f mV", word(corners, i), worst[i]), \
    1 with lines dt 2 lw 1.5 lc rgb "black" title "±1 mV limit", \
    -1 with lines dt 2 lw 1.5 lc rgb "black" notitle

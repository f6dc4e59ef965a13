# ----------------------------------------------------------------------
# waveforms.gp    tia_out and s2 at 2.5, 15 and 100 fC
# ----------------------------------------------------------------------
# gnuplot -e "data='...'; labels='...'; output='...'" waveforms.gp

load labels
set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output output

set multiplot layout 2,1 margins 0.11,0.97,0.14,0.93 spacing 0,0.05 \
    title "Pulse response at code 5"
set xrange [-2:18]
set grid lc rgb "#dddddd"
set key right bottom samplen 2 spacing 1.1
set style line 1 lc rgb "#1b6ca8" lw 1.5
set style line 2 lc rgb "#d1495b" lw 1.5
set style line 3 lc rgb "#2e8b57" lw 1.5
set style line 4 lc rgb "#555555" lw 1 dt 2

# TIA output
set ylabel "tia_out (mV)" noenhanced
set format x ""
plot data index 0 using 1:2 with lines ls 1 title title_2p5, \
     data index 1 using 1:2 with lines ls 2 title title_15, \
     data index 2 using 1:2 with lines ls 3 title title_100

# decision node
set ylabel "s2 (mV)" noenhanced
set xlabel "time from the start of the current pulse (ns)"
set format x "%g"
set label 1 footnote at screen 0.01,0.025 font ",7" noenhanced
plot data index 0 using 1:3 with lines ls 1 notitle, \
     data index 1 using 1:3 with lines ls 2 notitle, \
     data index 2 using 1:3 with lines ls 3 notitle, \
     data index 0 using 1:4 with lines ls 4 title "vtrip"

unset multiplot

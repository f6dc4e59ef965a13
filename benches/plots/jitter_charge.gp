# ----------------------------------------------------------------------
# jitter_charge.gp    Leading-edge jitter against charge
# ----------------------------------------------------------------------
# gnuplot -e "data='...'; labels='...'; output='...'" jitter_charge.gp

load labels
set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output output

set margins at screen 0.11, at screen 0.89, at screen 0.19, at screen 0.9
set title "Leading-edge jitter at code 5, noise at s2 over the slope at the crossing"
set logscale xy
set xrange [2:120]
set xtics (2.5, 5, 10, 15, 30, 60, 100)
set grid lc rgb "#dddddd"
set key right bottom samplen 2 spacing 1.1
set xlabel "charge (fC)"
set ylabel "jitter (ps rms)"
set y2label "slope of s2 at the crossing (mV/ns)"
set y2tics
set ytics nomirror (5, 7, 10, 15, 20, 30, 50, 70, 100, 150, 200, 300, 500)
set logscale y2

set label 1 footnote at screen 0.01,0.05 font ",7" noenhanced
set label 2 noise at graph 0.03, graph 0.08 font ",8"
plot data using 1:2 with linespoints lc rgb "#1b6ca8" lw 1.5 pt 7 ps 0.7 title "jitter", \
     data using 1:3 axes x1y2 with linespoints lc rgb "#999999" lw 1 dt 2 pt 6 ps 0.7 title "slope", \
     "+" using (15):(30) every ::0::0 with points lc rgb "#d1495b" pt 2 ps 1.5 title "30 ps limit at 15 fC"

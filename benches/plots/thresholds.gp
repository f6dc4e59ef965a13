# ----------------------------------------------------------------------
# thresholds.gp    Firing-charge histograms with and without the servo
# ----------------------------------------------------------------------
# gnuplot -e "data='...'; labels='...'; output='...'" thresholds.gp

load labels
width = 0.05
bin(q) = width*floor(q/width) + width/2

# tallest bin
# The y range leaves room above it for the legend.
set table $bins
plot for [block=0:3] data index block using (bin($1)):(1) smooth frequency
unset table
stats $bins using 2 nooutput
top = ceil(1.8*STATS_max)

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output output
set multiplot layout 2,1 margins 0.09,0.97,0.19,0.93 spacing 0,0.06 \
    title "Firing charge at code 5, with the servo and on the copy without it"
set xrange [0:3.4]
set yrange [0:top]
set grid ytics lc rgb "#dddddd"
set key right top samplen 2 spacing 1.1
set style fill solid 0.7 noborder
set boxwidth width*0.9

# threshold window
set object 1 rectangle from 1.0, 0 to 1.6, top behind fc rgb "#e8eef5" fs solid 1.0 noborder

# cold
set ylabel "samples at ".temp_cold
set format x ""
plot data index 0 using (bin($1)):(1) smooth frequency with boxes lc rgb "#1b6ca8" title with_cold, \
     data index 1 using (bin($1)):(1) smooth frequency with boxes lc rgb "#d1495b" fs transparent solid 0.6 title without_cold, \
     NaN with boxes lc rgb "#e8eef5" fs solid 1.0 title "threshold row, 1.0 to 1.6 fC"

# hot
set ylabel "samples at ".temp_hot
set xlabel "firing charge (fC), bins of 0.05 fC"
set format x "%g"
set label 1 footnote at screen 0.01,0.05 font ",7" noenhanced
plot data index 2 using (bin($1)):(1) smooth frequency with boxes lc rgb "#1b6ca8" title with_hot, \
     data index 3 using (bin($1)):(1) smooth frequency with boxes lc rgb "#d1495b" fs transparent solid 0.6 title without_hot

unset multiplot

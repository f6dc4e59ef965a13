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

# charge range
# The axis runs past the largest firing charge, so that none is cut off.
stats data using 1 nooutput
right = STATS_max > 3.4 ? ceil(10*STATS_max + 1)/10.0 : 3.5

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output output
set multiplot layout 2,1 margins 0.09,0.97,0.22,0.93 spacing 0,0.06 \
    title "Firing charge at code 5, with the servo and on the copy without it"
set xrange [0:right]
set yrange [0:top]
step = top > 12 ? 5 : 1
set ytics step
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
set label 1 footnote at screen 0.01,0.075 font ",7" noenhanced
plot data index 2 using (bin($1)):(1) smooth frequency with boxes lc rgb "#1b6ca8" title with_hot, \
     data index 3 using (bin($1)):(1) smooth frequency with boxes lc rgb "#d1495b" fs transparent solid 0.6 title without_hot

unset multiplot

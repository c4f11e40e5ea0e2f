# VCO tuning curves
# Run by benches/post/tuning.tcl, which sets data to the vco_tune run folders.

set terminal png size 640,420 font ",10" noenhanced
set output "doc/vco_tune.png"
set grid
set key top left
set xlabel "vtune (V)"
set ylabel "VCO frequency (MHz)"
set xrange [0:1.6]
set yrange [160:280]
set arrow from 0,184.7 to 1.6,184.7 nohead lc rgb "gray40"
set arrow from 0,233.7 to 1.6,233.7 nohead lc rgb "gray40"
set label "LO range" at 1.34,209 tc rgb "gray40"
plot for [corner in "tt slow_cold fast_hot"] for [band=0:3] \
     sprintf("%s/%s/tuning.txt", data, corner) using 2:($1 == band ? $3 : 1/0) \
     with linespoints pt 7 ps 0.6 lw 1.5 lc (corner eq "tt" ? 1 : corner eq "slow_cold" ? 3 : 7) \
     title (band == 0 ? corner : "")

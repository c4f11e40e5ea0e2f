# Datasheet curves
# Run by benches/post/curves.tcl, which sets data to its run folder.

set terminal png size 640,420 font ",10"
set grid
set key bottom left

# Conversion gain against input power
set output "doc/conv_gain.png"
set xlabel "Available input power (dBm)"
set ylabel "Conversion gain (dB)"
set xrange [-70:-26]
set yrange [10:25]
plot data."/model_gain.txt" using 1:2 with lines lw 2 title "Verilog-A model, fitted at tt", \
     data."/chain_gain.txt" using 1:2 with points pt 7 ps 1.2 title "Transistors, LNA and bias extracted, tt"

# LNA noise figure and input match against frequency
set output "doc/lna_nf.png"
set xlabel "Frequency (MHz)"
set ylabel "Noise figure (dB)"
set y2label "Input reflection |S11| (dB)"
set yrange [0:8]
set y2range [-30:0]
set ytics nomirror
set y2tics
set key top right
plot data."/lna.txt" using 1:3 with lines lw 2 title "LNA noise figure", \
     data."/lna.txt" using 1:2 axes x1y2 with lines lw 2 dt 3 title "|S11| at the 50 ohm port"

# Datasheet plots from one tt run of the conv and ota benches.
# Usage: gnuplot -e "spectrum='TABLE'; loop='LOOP_A.txt'" scripts/datasheet.gp

set terminal pngcairo size 700,420 font ",10"

set output "doc/conv_spectrum.png"
set title "conv bench, tt, schematic: 64-point record at -1 dBFS, codes from the correction RTL"
set xlabel "frequency (MHz)"
set ylabel "power (dBFS)"
set yrange [-90:5]
set grid
# bars rise from the bottom of the plot, since every level is negative in dBFS
plot spectrum using 2:(-90):(0):($3 + 90) with vectors nohead lw 2 notitle

set output "doc/ota_loop.png"
set title "ota bench, tt, schematic: loop gain of pair A, held phase, real stage-pair load\n(the rise below 100 Hz is the 1 GH inductors that set the floating summing nodes)"
set logscale x
set xlabel "frequency (Hz)"
set ylabel "loop gain (dB)"
set y2label "phase (deg)"
set yrange [-40:80]
set y2range [-180:90]
set ytics nomirror
set y2tics
plot loop using 1:(20*log10($2)) axes x1y1 with lines title "gain", \
     loop using 1:3 axes x1y2 with lines title "phase"

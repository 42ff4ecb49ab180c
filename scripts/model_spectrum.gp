# Model spectrum of the model bench's 4096-point record.
# Usage: gnuplot -e "record='FOLDER/model_spectrum.txt'" scripts/model_spectrum.gp

if (!exists("record")) record = "build/signoff/model/spec/model/tt/model_spectrum.txt"
if (!exists("title")) title = "model fitted at tt to the schematic netlists: 4096 points, 2011 cycles, -1 dBFS"
set terminal pngcairo size 800,420 font ",10"
set output "doc/model_spectrum.png"
set label "made by scripts/model_spectrum.gp" at screen 0.99, screen 0.02 right font ",7" noenhanced
set title title noenhanced
set xlabel "frequency (MHz)"
set ylabel "power (dBFS)"
set xrange [0:5]
set yrange [-130:0]
set grid
plot record using 2:3 with lines lw 1 notitle

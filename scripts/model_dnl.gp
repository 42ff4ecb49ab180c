# DNL and INL of the model bench's code-density record.
# Usage: gnuplot -e "record='FOLDER/model_density.txt'" scripts/model_dnl.gp

if (!exists("record")) record = "build/signoff/model/spec/model/tt/model_density.txt"
if (!exists("title")) title = "model fitted at tt to the schematic netlists: code density of 65536 samples, 0.5 dB over full scale"
set terminal pngcairo size 800,480 font ",10"
set output "doc/model_dnl.png"
set label "made by scripts/model_dnl.gp" at screen 0.99, screen 0.015 right font ",7" noenhanced
set multiplot layout 2,1 title title noenhanced
set xrange [0:256]
set grid
set format x ""
set ylabel "DNL (LSB)"
plot record using 1:2 with steps notitle
set format x "%g"
set xlabel "code"
set ylabel "INL (LSB)"
plot record using 1:3 with lines notitle
unset multiplot

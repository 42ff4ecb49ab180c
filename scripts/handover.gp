# Stage-pair outputs of the conv bench across phase hand-overs.
# Reads the conv run's handover.txt (time, then OUT1 to OUT3 P and N, P1, P2)
# and writes doc/conv_handover.png. Usage: gnuplot -e "record='FILE'" scripts/handover.gp

if (!exists("record")) record = "build/signoff/pipe8.sim.conv/spec/conv/tt/handover.txt"
set terminal pngcairo size 900,600 font ",10"
set output "doc/conv_handover.png"
set multiplot layout 4,1 title "conv bench, tt, schematic: differential output of each stage pair"
set xrange [0.9:1.3]
set format x ""
set ylabel "pair 1 (V)"
plot record every ::1 using ($1*1e6):($2-$3) with lines notitle
set ylabel "pair 2 (V)"
plot record every ::1 using ($1*1e6):($4-$5) with lines notitle
set ylabel "pair 3 (V)"
plot record every ::1 using ($1*1e6):($6-$7) with lines notitle
set format x "%g"
set xlabel "time (us)"
set ylabel "phase (V)"
set yrange [-0.1:1.4]
plot record every ::1 using ($1*1e6):8 with lines title "P1", \
     record every ::1 using ($1*1e6):9 with lines title "P2"
unset multiplot

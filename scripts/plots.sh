#!/usr/bin/env bash
# writes the datasheet's curves to doc/plots from fresh schematic runs at tt
set -euo pipefail
out=build/plots
signoff sim signoff/jersigma.toml noise --corner tt --at temp=85 --out $out/noise > /dev/null
signoff sim signoff/jersigma.toml integ1_step --corner tt --out $out/step > /dev/null
noise=$(ls $out/noise/spec/noise/*/density.txt)
step=$out/step/spec/integ1_step/tt/step.txt
gnuplot <<PLOT
set terminal pngcairo size 640,400 font ",10"
set grid
set output "doc/plots/noise-density.png"
set title "integ1 summing-node noise in phi2, tt, 85 C (schematic, .noise, an estimate)"
set logscale xy
set xlabel "frequency (Hz)"
set ylabel "V/sqrt(Hz)"
plot "$noise" using 1:2 skip 1 with lines lw 2 notitle
unset logscale
set output "doc/plots/integ1-step.png"
set title "integ1 first steps after reset, tt (schematic)"
set xrange [12.9:16.6]
set key bottom right
set xlabel "time (us)"
set ylabel "differential v1 (V)"
set y2label "p2 (V)"
set y2tics
plot "$step" using (\$1*1e6):(\$4-\$5) skip 1 with lines lw 2 title "v1", \
     "$step" using (\$1*1e6):2 skip 1 axes x1y2 with lines title "p2"
PLOT
echo "doc/plots written"

#!/usr/bin/env bash
# writes the datasheet's curves to doc/plots from runs at tt, and the amplitude sweep from the run of make
# review-model-sweep
set -euo pipefail
out=build/plots
sweeps=build/records/review-model-sweep/spec/model_sweep
for corner in ff_hot ss_hot; do
    [ -s $sweeps/$corner/sweep.txt ] || { echo "no $sweeps/$corner/sweep.txt: run make review-model-sweep first" >&2; exit 1; }
done
# a folder of a whole signoff run of signoff/jersigma.toml, such as CI's build/signoff/jersigma, can stand in
# for the fresh runs
if [ $# -gt 0 ]; then
    noise=$1/spec/noise/tt_temp_85/density.txt
    step=$1/spec/integ1_step/tt/step.txt
    spectrum=$1/spec/model/tt/spectrum.txt
else
    signoff sim signoff/jersigma.toml noise --corner tt --at temp=85 --out $out/noise > /dev/null
    signoff sim signoff/jersigma.toml integ1_step --corner tt --out $out/step > /dev/null
    signoff sim signoff/jersigma.toml model --corner tt --out $out/model > /dev/null
    noise=$(ls $out/noise/spec/noise/*/density.txt)
    step=$out/step/spec/integ1_step/tt/step.txt
    spectrum=$out/model/spec/model/tt/spectrum.txt
fi
for file in $noise $step $spectrum; do
    [ -s $file ] || { echo "no $file" >&2; exit 1; }
done
gnuplot <<PLOT
set terminal pngcairo size 640,400 font ",10" noenhanced
set grid
set output "doc/plots/noise-density.png"
set title "integ1 summing-node noise in phi2, tt, 85 C (extracted integ1, .noise, an estimate)"
set logscale xy
set xlabel "frequency (Hz)"
set ylabel "V/sqrt(Hz)"
plot "$noise" using 1:2 skip 1 with lines lw 2 notitle
unset logscale
set output "doc/plots/integ1-step.png"
set title "integ1 first steps after reset, tt (extracted integ1)"
set xrange [12.9:16.6]
set key bottom right
set xlabel "time (us)"
set ylabel "differential v1 (V)"
set y2label "p2 (V)"
set y2tics
plot "$step" using (\$1*1e6):(\$4-\$5) skip 1 with lines lw 2 title "v1", \
     "$step" using (\$1*1e6):2 skip 1 axes x1y2 with lines title "p2"
unset y2tics
unset y2label
unset xrange
set key top right
set output "doc/plots/model-spectrum.png"
set title "decimated output, -3 dBFS at 1001 Hz, 4096 words, tt (model, Blackman window)"
set logscale x
set xrange [10:10000]
set xlabel "frequency (Hz)"
set ylabel "power against the tone (dB)"
set arrow from 5000, graph 0 to 5000, graph 1 nohead dt 2
plot "$spectrum" using 1:2 skip 1 with lines notitle
unset logscale
unset arrow
set xrange [-60:0]
set key bottom right
set output "doc/plots/model-sndr-amplitude.png"
set title "SNDR over 0 to 5 kHz against input amplitude (model)"
set xlabel "input (dBFS)"
set ylabel "SNDR (dB)"
plot "$sweeps/ff_hot/sweep.txt" using 1:2 skip 1 with linespoints lw 2 title "ff_hot", \
     "$sweeps/ss_hot/sweep.txt" using 1:2 skip 1 with linespoints lw 2 title "ss_hot"
PLOT
echo "doc/plots written"

# Comparator latch stepped over by the simulator

In the whole modulator the quantizer often kept the previous code. Both latch outputs of a comparator sat
near half supply for hundreds of nanoseconds after the strobe. The same comparator alone, or the modulator
run with a 0.1 ns maximum step, decides within a nanosecond. ngspice had crossed the strobe edge in one
step of several nanoseconds, and an implicit integration step much longer than the latch's regeneration
time makes its unstable balance point look stable. The simulation has no noise to push it off.

Two changes went in. The strobe now passes two plain inverters after the slow delay stage, so it rises in
about a nanosecond. The loop bench measures the strobe delay on the clock generator alone at its corner and
adds a dummy source whose corners fall every 0.1 ns through each strobe window, which forces short steps
exactly where the latch regenerates.

# Strobe delay stepped over in the loop bench

After the first breakpoint fix some strobes still appeared 20 ns early, each after a 20 ns time step. The
strobe comes from a capacitor ramp and a slow first inverter, and a step that long crosses the whole delay
chain, so its switching time is only known to within the step. The decision then fell outside the window of
short steps.

The bench now takes the strobe delay from three clocks of the whole modulator run with short steps, and
its dummy source has a corner every nanosecond for 30 ns before each strobe and every 0.1 ns from 2 ns
before to 4 ns after it. Every strobe of a 20-clock run of the loop bench at tt (schematic) then lies within 1.5 ns of 323 ns and is
crossed in steps below 0.05 ns.

The dummy source's corner times were written with six significant digits, so from 100 us on the 0.1 ns
corners merged into 1 ns ones, and ngspice warned 16146 times of non-increasing points in the loop bench at
ss_hot. The times are now written with eleven digits, and no warning is left.

Each corner restarts ngspice's time step from a small value, and the step then doubles, so the 34 corners
of 1 ns spacing and the 60 of 0.1 ns spacing took about 400 time points a clock, half of the whole run.
The corners now close in at 30, 20, 12, 6 and 3 ns before the strobe and fall every 0.25 ns from 1.5 ns
before to 3.5 ns after it. In 60-clock runs with trtol = 2 (schematic) this took 26% fewer time points
and 10 to 17% less CPU time, with no slip, the same mean code at ss_hot and tt, and the same codes at tt.

# Settled latches carried over by long time steps

At ss_hot with the +0.25 FS input the loop bench read -1.57% FS in one run and -3.43% FS in another run of
the same transient. On some clocks the thermometer changed between the strobe's decision and phi2, so the
DAC fed back a code that no comparator had decided, and after a few of these clocks both integrators
saturated. A 30-clock run of the whole modulator at ss_hot (schematic, gear, short steps through every
strobe) showed seven such clocks, in both directions. In each of them a latch that held a settled state
flipped within one time step of 0.6 to 1.2 ns. Once it was a StrongARM latch with both tails on and its
outputs at the rails, and once the output NOR latch with both of its inputs low. Neither can happen in the
circuit, since nothing drives the held nodes at those times.

ngspice accepts a time step while its estimate of the local truncation error stays below trtol times the
tolerances, and trtol is 7 by default. Over a long step the discretized latch has both of its states as
solutions, the Newton iteration can end on the other one, and at trtol = 7 the step is still accepted.
Runs of the same bench with only one setting changed gave these counts of such clocks:

| setting | 30 clocks | 60 clocks | CPU time for 60 clocks |
|---|---|---|---|
| defaults | 7 | 11 | 252 s |
| trtol = 1 | 0 | 0 | 366 s |
| trtol = 2 | | 0 | 330 s |
| largest step 2 ns | 0 | | |
| reltol = 1e-4 | 0 | | |

The runs without slips gave the same mean code. Every whole-modulator bench now takes trtol = 1 with gear
from the bench library, at about 45% more time a clock. The loop bench counts every clock whose thermometer
100 ns after the dclk edge differs from the one read 30 ns after the strobe, and the project's row
loop_slips allows none at any corner.

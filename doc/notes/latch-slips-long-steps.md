# Settled latches carried over by a time step

At ss_hot with the +0.25 FS input the loop bench read -1.57% FS in one run and -3.43% FS in another run of
the same transient. On some clocks the thermometer changed between the strobe's decision and phi2, so the
DAC fed back a code that no comparator had decided, and after a few of these clocks both integrators
saturated. A 30-clock run of the whole modulator at ss_hot (schematic, gear, short steps through every
strobe) showed seven such clocks, in both directions. In each of them a latch that held a settled state
flipped within one time step of 0.6 to 1.2 ns. Once it was a StrongARM latch with both tails on and its
outputs at the rails, and once the output NOR latch with both of its inputs low. Neither can happen in the
circuit, since nothing drives the held nodes at those times.

ngspice accepts a time step while its estimate of the local truncation error stays below trtol times the
tolerances, and trtol is 7 by default. A step of a nanosecond is hundreds of the latch's own time
constants, so the discretized latch has both of its states as solutions, and the Newton iteration can end
on the other one. The charges on these few-femtofarad nodes are below the default chgtol of 1e-14 C, so at
trtol = 7 the jump passes the error estimate. Runs of the same bench with one setting changed gave these
counts of such clocks (the second set of 60-clock runs came after the dummy source's corner times were
written with more digits, see strobe-breakpoints.md):

| setting | 30 clocks | 60 clocks | CPU time, 60 clocks | 60 clocks, second set | CPU time |
|---|---|---|---|---|---|
| defaults | 7 | 11 | 252 s | 8 | 284 s |
| trtol = 1 | 0 | 0 | 366 s | | |
| trtol = 2 | | 0 | 330 s | | |
| trtol = 3 | | | | 0 | 349 s |
| chgtol = 1e-15 | | | | 0 | 389 s |
| chgtol = 1e-16 | | | | 0 | 515 s |
| largest step 2 ns | 0 | | | | |
| reltol = 1e-4 | 0 | | | | |

Every run without slips gave the same mean code. The whole-modulator benches first took trtol = 1, and the
CI run that followed timed out: with eight cores busy a loop run did not finish in 60 minutes. They now take
trtol = 2 with gear from the bench library, and the loop bench's time-out is 150 minutes. The loop bench
counts every clock whose thermometer 100 ns after the dclk edge differs from the one read 30 ns after the
strobe, and the project's row loop_slips allows none at any corner.

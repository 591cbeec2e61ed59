# Loop bench run time with the extracted first integrator

The CI run of the drawn design did not close within the 30-minute aim. Its integ1 configuration took 10
minutes, but each of the loop bench's four corner runs took 96 to 103 minutes (ngspice's analysis time,
5742 to 6155 s), and the three mismatch samples at tt started 38 minutes after them, when cores came
free. The machine was also running review records and a spectrum run for most of its first 80 minutes,
which held one to four of its eight cores.

A 20-clock run of the loop bench (LOOP_TIMING=20, ``make review-runtime``) took 606 s of ngspice analysis
time at tt and 600 s at ss_cold with the extracted integ1 on the loaded machine. The same deck run side by
side with the schematic cells in place of the extracted ones took 575 s against 460 s, so the extraction
adds about a quarter; most of the cost is the whole-modulator transient itself, with gear, trtol = 2 and
the short steps forced through every strobe. A copy with all 1017 coupling capacitors of the extracted
integ1 moved to ground, started beside the full netlist under the same load, had not finished when the full
one did, so the coupling capacitors are not the cost. The deck comparisons were made once for this note, from the
review-runtime deck, and are not a make target.

A second look, on an idle machine: the same 20-clock deck (the tt deck of that record, copied and run
by hand with ngspice alone) took 188.6 s, 8.8 s a clock, so the 606 s above came mostly from the load on
the machine. Eight copies of a 4-clock deck run at once took 1.35 times as long as one alone. In the 4-clock
run 72% of the time went into loading the device equations, 12% into factoring the matrix; the cost is
the number of Newton iterations, about 2900 a clock, times the evaluation of every transistor of the
modulator in each. The accepted steps crowd into the first 25 ns of each clock (about 155), the strobe (60)
and the fall of clk with the phase edges (180); between edges the step is the 20 ns largest step.

Variants of the 20-clock deck gave these Newton iteration counts; the deck without breakpoints ran beside
the unchanged one, the other five ran side by side with a second unchanged copy, and the CPU times are
given only for scale:

| change | iterations | time points | CPU time |
|---|---|---|---|
| none (gear, trtol = 2, breakpoints) | 62956 | 16634 | 188.6 s beside one run, 235 s beside five |
| no strobe breakpoints | 63145 | 15167 | 189.7 s |
| trtol = 7 | 43505 | 10673 | 182 s |
| largest step 50 ns | 62008 | 16147 | 229 s |
| trtol = 7, largest step 50 ns | 42016 | 10009 | 172 s |
| gear of order 3 | 63571 | 16675 | 248 s |
| device bypass | 63326 | 16642 | 194 s |

Only trtol buys time, about a third of the iterations, and trtol = 7 is the setting under which settled
latches were carried over to their other state (latch-slips-long-steps.md). It did so here too: read with
the loop bench's own slip count, the trtol = 7 run slipped on one of its 19 clocks and its codes parted
from the unchanged run's at the third, so trtol stays at 2. The loop
bench simulates 362 clocks (13 held in rst, 20 to settle, 200 of DC input, 128 of the sine, one more), so
at 8.8 s a clock one run needs 53 minutes of one core alone and about 70 with the machine full, and CI
cannot close within 30 minutes while the loop bench runs that transient at four corners and three
mismatch samples. Shortening the DC window or the sine record would trade the figures of loop_dc and
loop_codes for time, which was not done. The CI wall time stays open in signoff/pending as ci_time.

The mismatch samples now stop after the DC test, 234 clocks in place of 362, because only
loop_dc_mismatch reads them. In the CI run of commit 0025009 they took 2526 to 2660 s of analysis time in
place of 4893 to 5048 s, no longer ended last, and the whole run took 76 minutes (doc/records/ci-time.txt).

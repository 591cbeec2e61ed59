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

The cause of the per-clock cost is not found yet. Until the loop bench fits the aim, the CI wall time stays
open in signoff/pending as ci_time.

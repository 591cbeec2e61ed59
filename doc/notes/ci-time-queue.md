# CI time: runs queued behind the loop, and block simulations made twice

## What was seen

The first CI run with the model bench, the decimator, the flow and all planted faults (2026-12-24, the
run described second in doc/records/ci-time.txt) took 113 minutes, past the 100 asked of a landing,
although its 750 core-minutes would fill eight cores for 94. The loop bench's four corner runs, which
take about 70 minutes each and end last, started 13 minutes in; the mismatch samples started 46
minutes in; the overload runs ended 96 minutes in; the model fault's reruns took the last 17.

## Cause

Three things together.

- The model bench and the loop bench each ran the model's five block simulations at every corner, so
  each block deck ran twice at a corner, and the model fault's reruns ran all five again, though three
  of them never reach the patched integ1.
- Every ngspice run had the same priority. At the start about 40 of them shared eight cores, and the
  loop's corner runs, which set the wall time, got a fifth of a core each until the crowd thinned.
- signoff starts runs in the order of the rows of the limits file, one a slot, with as many slots as
  `-j` gives; with one slot a core, a run that sits waiting for its children or for a core still holds
  its slot. A dry run of the configuration with stand-in benches that only slept (2026-12-25, not kept)
  showed the order: model and loop corner runs first, then the OTA and step decks, start-up, noise, the
  loop's mismatch samples, the decimator and flow, and the overload runs last; then the three faults side
  by side, the model fault's four corners two at a time. The overload runs queued on the one slot left
  beside the four loop runs and three samples.

## Fix

- A block simulation or strobe-delay run is kept under build/runs, keyed by a hash of its deck with the
  project files that it includes written out and signoff's netlist cut to the cells that the deck
  reaches (spice::run, tests/runs.test). The second bench at a corner takes the kept files, and a run
  that another bench is making is waited for. A fault that changes integ1 reruns only the decks that
  reach integ1 (the DAC1 charges, the integ1 step and the noise bench); a dry run of the model fault at
  tt in a patched copy reran those three and read 45.66 dB, as before.
- The loop's corner runs keep full priority; the mismatch samples and the block simulations run at
  nice 5, start-up and overload at nice 19, and they take the cores that the corner runs leave. The
  strobe-delay run, which a corner run may wait for, runs at full priority. A first try with everything
  else at nice 19 (a CI run of 2026-12-25 of a commit that did not land, 104 minutes) starved the mismatch samples, which ended 16
  minutes after the corner runs.
- `make test` gives signoff twice as many slots as cores, so that a waiting run no longer keeps a core
  idle, and runs the two configurations side by side; the priorities decide who runs. The time-outs of the start-up, overload and model benches
  became 110 minutes, since they now yield their cores.

The CI run of commit 091576a took 82 minutes with every bench and fault (doc/records/ci-time.txt), of
76.4 that its 611 core-minutes would take on eight cores; a run of the same benches earlier that day
took 93.5 minutes, of 88.5 for its 708 core-minutes.

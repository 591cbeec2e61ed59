# jersigma

jersigma is a fully differential, second-order, single-loop switched-capacitor delta-sigma modulator with a
3-bit flash quantizer, on SKY130 at 1.8 V. It samples at 640 kHz with an oversampling ratio of 64, so its
signal band is 0 to 5 kHz, and its full scale is 1.6 V differential. It measures supply voltage and current
for a power manager, and one instance sits beside every voltage domain, so its power counts many times over.
The whole modulator is hand-written SPICE on the kit's devices. The references and the master clock come from
outside; the bias currents are made inside by a self-biased constant-gm generator.

## Block diagram

```
               phi1: sample              phi2: integrate
 vinp ──1k──┐  ┌───────────────┐ v1  ┌───────────────┐ v2  ┌────────────────┐   t0..t6
 vinn ──1k──┴─►│ integ1        ├────►│ integ2        ├────►│ quantizer      ├──┬──────►
               │ Cs1, Cf1,     │     │ Cs2, Cf2,     │     │ 14-segment     │  │
               │ DAC1, ota1,   │     │ DAC2, ota2,   │     │ ladder, seven  │  │
               │ cmfb          │     │ cmfb          │     │ StrongARM      │  │
               └──────▲────────┘     └──────▲────────┘     └───────▲────────┘  │
                      │ selects             │ selects              │ strb      │
               ┌──────┴─────────────────────┴──────┐               │           │
               │ dacdrv (one per thermometer bit)  │◄──────────────┼───────────┘
               └──────▲────────────────────────────┘               │
  clk ──100──► ┌──────┴───────────────────────────────────────────┴┐
  rst ───────► │ clockgen: phi1, phi1 early, phi2, strobe, reset,   ├──► dclk
               │ free-running common-mode feedback phases           │
               └──────▲─────────────────────────────────────────────┘
               ┌──────┴──────┐
               │ bias        │  constant-gm on res_high_po, with start-up
               └─────────────┘
 vrefp, vrefn, vcm ──500──► integ1, integ2, quantizer
```

## Results

<!-- results -->
Figures of the CI run of 2026-12-25 (make test in a clean clone of commit 091576a, signoff run on signoff/integ1.toml and signoff/jersigma.toml),
written by scripts/results.tcl from their spec/values.csv. A corner with more than one figure lists its
mismatch samples, "-" marks a corner that the row does not name, and "not run" a row whose part is not
built yet (see signoff/pending).

| row | limit | tt | ss_cold | ss_hot | ff_hot | from |
|---|---|---|---|---|---|---|
| model_sndr | at least 68 dB | 79.75 | 80.51 | 79.13 | 78.77 | model, its parameters from schematic, integ1 extracted |
| model_sndr_stretch | at least 74 dB (stretch) | 79.75 | 80.51 | 79.13 | 78.77 | model, its parameters from schematic, integ1 extracted |
| agreement | at most 1 % FS | 0.2143 | 0.0714 | 0.2143 | 0.1429 | model against schematic, integ1 extracted |
| ota1_gain | at least 60 dB | 72.42 | 71.55 | 72.18 | 71.7 | extracted |
| integ1_settling | at most 700 ns | 378.8 | 543.8 | 391.4 | 248.5 | extracted |
| ota1_pm | at least 55 deg | 74.72 | 89.45 | 78.92 | 67.61 | schematic, integ1 extracted |
| ota2_pm | at least 55 deg | 81.01 | 91.52 | 84.39 | 75.87 | schematic, integ1 extracted |
| ota1_cm_pm | at least 45 deg | 60.69 | 69.54 | 64.71 | 54.94 | schematic, integ1 extracted |
| ota2_cm_pm | at least 45 deg | 66.26 | 74.47 | 69.85 | 59.89 | schematic, integ1 extracted |
| ota1_hold_pm | at least 45 deg | 83.13 | 96.83 | 89.51 | 74.78 | schematic, integ1 extracted |
| ota2_hold_pm | at least 45 deg | 71.57 | 79.88 | 76.43 | 61.34 | schematic, integ1 extracted |
| startup | at most 20 us | 9.18 | 10.76 | 9.19 | 9.17 | schematic, integ1 extracted |
| noise | at most 120 uVrms | 44.6 | 44.29 | 44.29 | 46.03 | schematic, integ1 extracted |
| noise_ktc | at most 60 uVrms | 14.64 | 13.73 | 13.73 | 15.66 | schematic, integ1 extracted |
| loop_dc | at most 2 % FS | 0.1429 | 0 | 0.1429 | 0.0714 | schematic, integ1 extracted |
| loop_dc_mismatch | at most 2 % FS | 0.1429, -0.1429, -0.2857 | - | - | - | schematic, integ1 extracted |
| loop_codes | at most 0 | 0 | 0 | 0 | 0 | schematic, integ1 extracted |
| power | at most 130 uW | 58.37 | - | - | - | schematic, integ1 extracted |
| power_stretch | at most 80 uW (stretch) | 58.37 | - | - | - | schematic, integ1 extracted |
| decimator | at most 0 | 0 | - | - | - | RTL in Icarus |
| decimator_reset | at most 0 | 0 | - | - | - | RTL in Icarus |
| flow_route | at most 0 | 0 | - | - | - | routed sky130hd layout |
| flow_slack_slow | at least 0 ns | 0.7013 | - | - | - | routed sky130hd layout |
| flow_slack_fast | at least 0 ns | 0.1541 | - | - | - | routed sky130hd layout |
| loop_slips | at most 0 | 0 | 0 | 0 | 0 | schematic, integ1 extracted |
| overload_recovery | at most 2 % FS | 0 | 0.4464 | 0 | 0 | schematic, integ1 extracted |
<!-- /results -->

The ota rows take each margin from the principal phase of the loop gain, folded into one turn; the run
before had read the phi1 network of ota1 a turn high at every corner (doc/notes/hold-margin-phase-wrap.md).
The loop, startup, noise and overload rows ran with the drawn cells extracted and the other blocks on
their schematics. The ota rows come from each OTA, ota1 as drawn, in a schematic copy of its integrator
network on a fixed 1 uA reference in place of the bias generator.

The noise rows are taken at 85 C at each corner's process and supply, and they are estimates from .noise,
since ngspice has no periodic noise analysis. The DC error, which read -1.57% FS at ss_hot before the
benches ran on gear and trtol = 2 (doc/notes/latch-slips-long-steps.md), is at most 0.29% FS at every corner
and sample, with no thermometer slip at the four corners. The datasheet (doc/datasheet.md) has the block figures, the noise budget and the changes from
the published design.

## Sign-off

`signoff` is a tool that the project needs: it judges every row of the specification at every corner from
the project's own benches. Only a last line of `SIGNOFF PASS` is signed off. Until then the run ends
`SIGNOFF OPEN`, and every row or part that is not met or not built yet stands in `signoff/pending` with its
reason. CI prints that list before the run.

`signoff/jersigma.limits.toml` is the project's copy of the locked limits, and `signoff/jersigma.toml`
holds the implementation: cells, benches and settings. `signoff/integ1.toml` judges the drawn first
integrator (kind analog): DRC in the kit's KLayout deck and in Magic, LVS, extraction (capacitance only),
and the two rows that the specification names on the extracted netlist, ota1_gain and integ1_settling, from
the locked signoff/integ1.limits.toml.

Planted faults are [[fault]] entries that signoff applies to a copy of the project and expects a check to
catch. In signoff/jersigma.toml: tests/faults/ota2_nulling_shorted.patch (both Miller capacitors of ota2
on the first-stage outputs, caught by the row ota2_hold_pm), tests/faults/dac1_unit_small.patch (the p-side
DAC1 unit of bit 3 drawn 9 x 9 um in the integ1 layout script, caught by model_sndr through the bit charges
that the model bench measures on the extracted integ1) and tests/faults/comb_narrow.patch (the second comb
of the decimator a bit narrow, caught by the decimator bench). In signoff/integ1.toml:
tests/faults/cf1_top_plate_open.patch (one Cf1 unit's top plate left off the summing node in the integ1
layout script, caught by LVS). No fault reruns a whole-modulator bench. The corners are tt (1.80 V, 27 C), ss_cold
(1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors high at
ss and low at ff.

## Benches

| bench | kind | figures |
|---|---|---|
| ota1_ac, ota2_ac | ngspice deck | DC gain, phase margin in the phi2 network, common-mode loop margin, hold and reset margin |
| integ1_step | deck and Tcl post script | settling of a 0.25 V step to 0.1%, hold droop over phi1 |
| noise | Tcl command bench at 85 C | kT/C from the netlist's capacitors, summing-node .noise in phi2 referred with the charge gain 2; an estimate |
| loop | Tcl command bench | one transient of the whole modulator: DC error, power, then a -3 dBFS sine for missing codes; every clock's thermometer in phi2 against its strobe's decision. Beside the transient, the model's block simulations run on their own threads (the model bench at the same corner runs the same decks, and the one that starts a deck first simulates it for both), and the model at the same corner with the same DC input gives the agreement. A mismatch sample stops after the DC test (234 clocks in place of 362), runs no model, because only loop_dc_mismatch reads it, and runs at a lower priority than the corner runs |
| model | Tcl command bench | the model's parameters at this corner from five block simulations, each in its own folder on its own thread (lib/parameters.tcl: the dac1_charge and noise benches, and the ota_curves, trip_points and integ1_step decks through benches/deck.tcl), then a -3 dBFS tone through the model and rtl/decimator.sv in Icarus: SNDR of 4096 decimated words over 0 to 5 kHz, and again with each comparator's trip point moved by a fixed-seed offset |
| decimator | Tcl command bench, no corners | rtl/ in Icarus (benches/decimator_tb.sv), driven by the model's codes: every word against a direct convolution by the sinc3 kernel, then a reset in mid-stream and the unknown outputs after it |
| flow | Tcl command bench, no corners | flow/decimator.tcl: the decimator through the kit's stock OpenROAD flow on sky130hd, route violations and the worst slack at the slow and fast corners with a 5% derate |
| overload | Tcl command bench | 1.25 FS for 16 clocks, then +0.25 FS: the DC error of the mean code over 32 clocks from the 16th clock after the step back |
| startup | Tcl command bench | settling of bias and both output common modes after a fast and a slow supply ramp, against the running state |

The drawn cells (tgate_1, tgate_2, tgate_8, ota1, cmfb and integ1) carry their layout keys in both
configurations, so every bench simulates them as extracted, without the estimated wire loads that the
undrawn blocks keep. The command benches that use integ1 list it among their cells and stop unless the
integ1 in their netlist is the extracted one; the noise bench reads Cs1 and Cdac1 from that netlist.

The review benches (reset_hold, sampling, cm_check, ota2_swing, offset_drift, spectrum, which runs the
model in place of the transistors with SPECTRUM_MODEL=only, model_sweep, dac1_charge, which prints the
charge of each DAC1 bit and the sampling capacitance in the extracted integ1, and ota_curves, which
prints the DC gain of each OTA against its differential output) and the block
benches of the designers (quantizer_check, clockgen_check, bias_check) are in the same configuration, and
no row reads them. review/mismatch.toml adds ota1_offset (ota1 in unity gain, its input offset) and
trip_points (the seven comparator trip points on a ramp at the loop's strobe rate). The rows loop_slips
and overload_recovery are the project's own, in signoff/jersigma.toml beside the locked rows.

Every whole-modulator bench builds its deck through lib/spice.tcl. It holds rst for 13 clocks, longer than
the start-up limit, and releases it early in phi1. It forces short time steps through each comparator
decision with a dummy source (see doc/notes/comparator-latch-stepped-over.md), because a noiseless latch
that ngspice steps over stays at its balance point. It runs with gear integration and trtol = 2, because
the default trtol lets a time step carry a settled latch over to its other state (see
doc/notes/latch-slips-long-steps.md).

## Use

Two commands do all the set-up on a fresh machine; they install tcl, tcllib, ngspice, Magic, Netgen, KLayout and Icarus Verilog where missing, and stop if signoff or the OpenROAD flow ($FLOW_HOME) is not installed.

| command | what it does |
|---|---|
| `make sim` | the loop bench at tt: the whole modulator on transistors with the extracted integ1, printing its figures (more than an hour of one core) |
| `make layout` | the drawn cells from their scripts in layout/ into build/layout (seconds) |
| `make test` | what CI runs: the measurement tests, the pending list, the layout, and `signoff run` on each configuration in signoff/ |

How CI keeps to its time. The loop bench's four corner runs, 54 to 76 minutes each in the CI runs of
doc/records/ci-time.txt, end last, so every other ngspice run of the project's command benches yields
its core to them: the mismatch samples, which end second, and the model's block simulations run at nice
5, the start-up and overload benches at nice 19. `make test` lets signoff start twice as many runs as
there are cores (JOBS), so that no core stands idle while runs wait for a slot, and runs the two
configurations side by side. A block simulation or strobe-delay run is kept under build/runs, keyed by a
hash of its deck with every project file that it includes written out and signoff's netlist cut to the
cells that it reaches (lib/spice.tcl), and a later run of the same deck takes the kept log and data in
place of simulating again: the model bench and the loop bench at one corner share their five block
simulations, the whole-modulator benches at one corner share one strobe-delay run, and a planted fault
that changes only integ1 reruns only the block simulations that reach integ1.

| target | record |
|---|---|
| `make review` | all of the design-review runs below |
| `make review-reset`, `review-sampling`, `review-cm`, `review-ota2-swing`, `review-offset`, `review-runtime` | doc/records/NAME.txt |
| `make review-spectrum` | 1024 clocks of a -3 dBFS sine at 1250 Hz (two whole periods) at tt after 13 clocks in reset and 16 to settle: SNDR over 0 to 5 kHz, the ideal loop's on the same input and analysis, and the loss between them, in doc/records/review-spectrum.txt (about three hours of one core); it first makes review-spectrum-model, the model on the same record |
| `make -j2 review-saved-nodes` | two loop runs at ss_hot that differ only in their saved nodes, in doc/records/review-saved-nodes-fewer.txt and -more.txt |
| `make review-crossings` | each block's shortest bench at ff 1.98 V -40 C, ff 1.62 V 85 C (`--at`), and at ss 1.62 V -40 C with resistors and capacitors low and ff 1.98 V 85 C with them high (review/crossings.toml), in doc/records/review-crossings-*.txt |
| `make review-mismatch` | 30 fixed-seed mismatch samples at tt of the ota1 input offset and of each comparator's trip point (review/mismatch.toml), in doc/records/review-mismatch.txt |
| `make review-trip-corners` | the same two benches without mismatch at every corner, for the model, in doc/records/review-trip-corners.txt |
| `make review-dac1-charge` | the charge of each DAC1 bit in the extracted integ1 at tt, for the model, in doc/records/review-dac1-charge.txt |
| `make review-ota-curves` | the DC gain of ota1 (extracted) and ota2 against differential output at every corner, for the model, in doc/records/review-ota-curves.txt |
| `make review-spectrum-model` | the model at tt with its noise off on the record of review-spectrum, beside the ideal loop, in doc/records/review-spectrum-model.txt (minutes) |
| `make review-model-sweep` | the model's SNDR against input amplitude from -60 to 0 dBFS and over 30 seeds of the DAC draw at ff_hot and ss_hot, in doc/records/review-model-sweep.txt |
| `make fault-swapped-tap-pair` | tests/faults/swapped_tap_pair.patch applied to a copy, loop bench at tt, in doc/records/ |
| `make plots` | the datasheet's curves in doc/plots/ |
| `make layout-png` | doc/plots/integ1-layout.png from the drawn integ1 |

## Contents

| folder | content |
|---|---|
| spice/ | one block a file, hand-written SPICE |
| layout/ | one Magic Tcl script for each drawn cell, on the kit's device generators |
| model/ | the real-number SystemVerilog model of the loop and its Icarus bench |
| rtl/ | the decimation filter: thermometer count and sinc3 by 32, synthesisable SystemVerilog |
| flow/ | the decimator's OpenROAD flow script, its SDC and flow settings |
| benches/ | ngspice decks, the Tcl command benches and post scripts |
| lib/ | the Tcl measurement procedures, the ngspice runner of the command benches, the model's parameters and its Icarus runner |
| tests/ | tests of the measurement code (tests/all.tcl), their cases, and the planted faults |
| signoff/ | sign-off configurations, the copy of the locked limits, and the pending list |
| review/ | configurations of the review runs that CI does not run (crossings, mismatch) |
| doc/ | datasheet, design review, design notes, recorded runs and plots |
| scripts/ | set-up, records, plots and the results table |

The design review of the plan is kept in doc/design_review.rst, and each design failure met on the way
has a note in doc/notes/. The reference thesis, "Improved SNR Formula and Design Model for Second-Order
Single-Loop Multi-Bit Sigma-Delta Modulators" (in Traditional Chinese), is cited by title and section and
is not part of the project.

Design review
=============

The plan was reviewed before design work by reading and hand calculation, and reviewed again later from the
specification and the plan alone. Each row is a failing case that was shown for the plan, what was changed, and
the row, test or run that covers it now. Rows 13 to 20 answer rows 10 to 18 of the design review of the
architecture plan (its second round and its findings from the runs of the first landing), rows 24 to 27
answer its rows 19 to 22 (its findings from the runs of the drawn integrator), and each names the review
row that it answers. Severity is high where a row of the specification would be missed
silently, and medium where a margin or a check was missing.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - ota2 sized for its phi2 feedback factor (0.19) and an 8 MHz crossover sits at 0.8 in phi1 with only
       Cf2 and parasitics, where the crossover moves to 23 to 40 MHz and the margin falls to between 28 and
       -3 degrees, while the comparators strobe 20 ns into phi1 on a ringing v2.
     - high
     - ota2 crosses over at 2 to 3 MHz in phi2 with a nulling resistor; both amplifiers keep 45 degrees in
       their phi1 and reset networks; the strobe comes at least 100 ns into phi1.
     - rows ota1_hold_pm and ota2_hold_pm at every corner (at least 62.7 degrees in the schematic runs);
       ``make review-reset`` prints the largest v2 movement in the 20 ns before a strobe leaves its low
       rail, 0.138 mV at ff_hot and 0.079 mV at ss_cold with the extracted integ1, and apart from it the
       comparators' kick within the strobe's edge, 2.97 mV and 0.13 mV (doc/records/review-reset.txt,
       2026-12-24). An earlier window that ended at the strobe's mid-swing had counted that kick as
       ringing (doc/notes/strobe-window-kick.md).
   * - 2
     - rst shorted Cf2 with the clocks running, so in phi2 the margin fell below zero and v2 was random at
       release.
     - medium
     - the clock generator holds phi1 while rst is high; rst also ties the summing nodes to the top-plate
       level; the reset network is part of the hold margin rows.
     - rows ota1_hold_pm and ota2_hold_pm; ``make review-reset`` at ff_hot and ss_cold: the supply current
       is flat to 0.17% clock by clock over the last ten clocks of the hold, v2 is within 0.01 mV of zero at
       release and v1 within 0.08 mV of zero before the first phi2 (doc/records/review-reset.txt,
       extracted integ1).
   * - 3
     - OTA noise was referred to the input with the continuous-time gain and integrated over the signal band
       only, reading thermal noise about 7 dB low and flicker noise 6 dB high.
     - high
     - the summing-node density is referred with the charge gain (Cs1 + Cdac1)/Cs1 = 2, flicker counted once
       in band and white noise folded by 1/OSR.
     - noise bench; tests noise-2 and noise-3 in tests/measure.test; ``make review-offset`` (5 mV at the
       input of ota1 adds 1.019 to 1.032 times 5 mV a clock, where 2 Cs1/Cf1 = 1), recorded in
       doc/records/review-offset.txt.
   * - 4
     - 35 kohm sampling switches with the 1 kohm source and 1.64 pF at high capacitance leave a 0.17%
       signal-dependent residual and third-order distortion near -71.5 dBc.
     - medium
     - integ1 sampling switches are at most 8 kohm over the signal range at ss_cold.
     - ``make review-sampling`` at ss_cold with capacitors high, input 0.4 to 1.4 V: the worst residual
       1 ns before p1e falls is 0.000012%, against the 0.01% aim; recorded in
       doc/records/review-sampling.txt.
   * - 5
     - the DC mean-code test cannot fail for most dynamic faults (a stuck thermometer bit gives 0.000% FS),
       and no main-function row stood at the typical corner alone.
     - high
     - the loop bench adds 128 clocks of a -3 dBFS sine and a row requires all eight codes at every corner;
       the DC test with three mismatch samples is the typical-corner row.
     - rows loop_codes (no code missing at any corner) and loop_dc_mismatch (three samples at tt, at most
       0.21% FS); ``make fault-swapped-tap-pair`` applies tests/faults/swapped_tap_pair.patch to a copy and
       runs the loop bench at tt. In a run on the schematic the row did not catch it: with comparator 5
       at -0.457 V it shares its threshold with comparator 1, their offsets differ, and code 2 still
       occurred once in the sine. The run of 2026-12-24 with the extracted integ1 (doc/records/
       fault-swapped-tap-pair.txt) caught it: loop_codes read one missing code at tt, while loop_dc
       (0.0714% FS) and loop_slips (0) stayed met. A catch that rests on one code of the sine is narrow,
       and the case is not part of CI, since the loop bench is never a fault's rerun.
   * - 6
     - the CI schedule did not close with 13 to 14 whole-circuit transients.
     - high
     - one whole-circuit loop bench gives the DC error, missing codes and power from one transient; three
       mismatch samples; only needed nodes saved.
     - ``make review-runtime`` (20 clocks at tt and ss_cold: time points, iterations and CPU seconds on one
       thread), recorded in doc/records/review-runtime.txt; the wall time of CI is in
       doc/records/ci-time.txt.
   * - 7
     - the OTA input common mode followed the input common mode, and rst put the input pair at the output
       common mode, where a PMOS pair is cut off at ss_cold.
     - medium
     - the two Cs1 bottom plates are shorted in phi2; rst ties the summing nodes to the top-plate level; the
       input pairs are low-vt NMOS at 0.9 V.
     - ``make review-cm`` at ss_cold: the summing-node common mode ends phi2 within 4.2 mV of 0.9 V for
       input common modes of 0.8 and 1.0 V, v1 is zero after a reset pulse, and every ota1 device keeps
       at least 255 mV of Vds - Vdsat; recorded in doc/records/review-cm.txt.
   * - 8
     - ota2's +-0.6 V a side is out of reach at 1.62 V.
     - medium
     - +-0.45 V a side at 1.62 V; the model will clip v2 there.
     - ``make review-ota2-swing``: at ss_cold every ota2 device keeps 100 mV above Vdsat from 0.376 to
       1.433 V a side, against the 0.45 to 1.35 V needed; recorded in doc/records/review-ota2-swing.txt.
   * - 9
     - a configuration of kind models runs no DRC or LVS, so the drawn integrator and the planted layout
       fault would go unchecked.
     - medium
     - each drawn block gets a configuration of kind analog with its own locked row.
     - not built yet: listed in signoff/pending under layout and fault_layout.
   * - 10
     - a routing error of 0.5 fF rms between the DAC1 bits and the summing nodes is five unit sigmas and
       would take SNDR below 68 dB, while the model draws only the kit's statistics and every row passes.
     - high
     - the model takes each DAC1 bit's charge, and the sampling capacitance that the input sees, from the
       extracted integ1 at its corner (dac1_charge, wiring included, mismatch off), times its own seed-1
       draw.
     - row model_sndr at every corner; the planted fault dac1_unit_small (one DAC1 unit drawn 9 x 9 um in
       the layout script) must miss it through the measured charges. A ``signoff sim`` run of the model
       bench at tt in a patched copy read 45.66 dB against 79.75 dB unpatched (2026-12-24).
   * - 11
     - ota1 gain halving at the signal peak gives a -66 dBc third harmonic in band, which a model with one
       gain figure cannot show.
     - high
     - the model takes the gain of ota1 and ota2 against differential output over +-0.9 V at its corner,
       in 50 mV steps, from open-loop DC sweeps with the extracted ota1, and each OTA's clip from the same
       sweep run to saturation.
     - row model_sndr at every corner (benches/model.tcl and lib/parameters.tcl); tests curve-1 and
       curve-2 in tests/parameters.test.
   * - 12
     - a constant-gm bias that never starts is steady, so a start-up time judged against its own final value
       passes at the dead state.
     - high
     - start-up is judged against the running state of a steady-supply run, which must itself carry bias
       current; the circuit starts discharged with rst low and the clock running, under a 1 us and a 40 us
       supply ramp; a circuit that ends away from the running state fails the bench.
     - startup bench; tests startup-1 to startup-3 in tests/measure.test.
   * - 13
     - (review rows 10 and 14) at ss_hot with the +0.25 FS input the loop bench read -1.57% FS in one run and -3.43% FS in another run
       of the same transient: thermometer bits changed between the strobe and phi2, the DAC fed back codes
       that no comparator had decided, and both integrators saturated; the model could not have agreed
       with such a run within 1% FS.
     - high
     - the cause was the simulator, whose default trtol of 7 accepted time steps that carried settled
       latches over to their other state (doc/notes/latch-slips-long-steps.md); every whole-modulator bench
       now runs with gear and trtol = 2 from lib/spice.tcl, and the loop bench counts the clocks whose
       thermometer in phi2 differs from the decision read 30 ns after the strobe.
     - the project's row loop_slips at every corner; tests slips-1 to slips-5 in tests/measure.test;
       ``make -j2 review-saved-nodes`` runs the loop bench at ss_hot twice, with six more saved nodes in
       the second run. Both runs read +0.0714% FS with no slip and no missing code, a difference of 0.0000%
       FS against the 0.3% FS allowed (doc/records/review-saved-nodes-fewer.txt and
       review-saved-nodes-more.txt, schematic, run before the parameterised switch gave way to the
       fixed-size switch cells); row agreement at every corner: in the CI run of commit 091576a the model
       read 0.0714 to 0.2143% FS below the transistors (0.2143% FS at ss_hot), against the 1% FS
       allowed.
   * - 14
     - (review row 11) planted faults rerun their row at every corner, so a circuit fault aimed at the loop bench would take
       CI past an hour.
     - medium
     - no fault reruns the loop bench; the swapped tap pair stays a make target.
     - the four planted faults are aimed at short checks: ota2_nulling_shorted reruns the ota2_ac deck
       (row ota2_hold_pm), cf1_top_plate_open reruns LVS of integ1, dac1_unit_small reruns the model bench
       (row model_sndr) and comb_narrow the decimator bench (row decimator); the wall time of CI with both
       configurations and every fault is in doc/records/ci-time.txt.
   * - 15
     - (review row 12) the seed-1 draw of the DAC units would follow the netlist's order, so an extracted or renumbered
       netlist draws again, and a charge measured with mismatch on and multiplied by a draw counts the
       mismatch twice.
     - medium
     - the model takes the bit charges with mismatch off and draws each unit's error from its own seed-1
       generator (parameters::normal, a hash of the seed and the unit's name), where a unit is named by its
       cell, its two plates and its place among the units on the same plates, and scales it by the kit's
       sigma for the unit's area, read from the kit's model files through the corner's header.
     - tests draw-1 to draw-10 in tests/parameters.test: a reordered and renumbered extracted netlist gives
       every unit the same error, two units on the same plates keep their pair when their lines swap, the
       kit's sigma of a 10 x 10 um unit is 4.63e-4 at tt, and 3000 drawn units have that sigma within
       5%.
   * - 16
     - (review row 13) layout keys alone leave the command benches on the schematic integ1, which once drawn has lost its
       wire loads, and the noise bench reads Cs1 and Cdac1 from the schematic file.
     - medium
     - integ1 is listed with its layout in every command bench that uses it, and those benches read their
       capacitors from the netlist that signoff gives them and fail if integ1 is not the extracted one.
     - lib/spice.tcl (spice::extracted, which every whole-modulator bench and the noise bench call) and
       tests extracted-1 to extracted-5 in tests/spice.test; integ1 is listed with its layout in
       signoff/jersigma.toml, and the noise bench takes Cs1 and Cdac1 from the extracted integ1.
   * - 17
     - (review row 15) the loop bench released rst 2.25 clocks after the start while start-up takes 9 to 11 us, so the
       common modes were still falling during the first clocks of conversion; at ss_hot the release at
       0.25 clock also fell within a few ns of the first strobe.
     - medium
     - every whole-modulator bench holds rst for 13 clocks (20.3 us, past the start-up limit) and releases
       it 0.1 clock into phi1, ahead of the strobe at every corner.
     - loop and overload benches; row startup (9.18 us at tt in a ``signoff sim`` run of the start-up bench).
   * - 18
     - (review row 16) with trapezoidal integration and 20 ns steps the references behind their 500 ohm ring from step to
       step through phi2, by about 3.7 mV on vrefp, which no circuit does.
     - medium
     - gear in every whole-circuit and integrator transient: lib/spice.tcl for the whole-modulator benches,
       and the integ1_step, offset_drift, cm_check and sampling decks.
     - a 24-clock run of the whole modulator at tt on the schematic, made once for this row with a deck of
       the loop bench's form, at the default trtol: with trapezoidal integration vrefp turned direction on
       468 of the 479 time steps in phi2 after 20 us, by up to 8.9 mV, and with gear on 9 of 630, by up to
       1.0 mV; with trtol = 1 neither turned by more than 0.12 mV. The benches run gear with trtol = 2.
   * - 19
     - (review row 17) no bench showed that the loop recovers once both integrators saturate.
     - medium
     - the overload bench drives 1.25 FS for 16 clocks, then +0.25 FS, and takes the mean code over 32 clocks
       from the 16th clock after the step back. It is a bench of its own, not more clocks of the loop
       bench's transient: the loop's corner runs end last in CI, and 64 more clocks there would lengthen
       them by about 11 minutes, where the overload runs take cores beside them.
     - the project's row overload_recovery at every corner: in the CI run of the drawn design (extracted
       integ1, other blocks schematic) the mean code was back within 0.4464% FS at every corner:
       0.0000% FS at tt, ss_hot and ff_hot and 0.4464% FS at ss_cold, with v2 peaks of 1.62 to 2.00 V in
       overload.
       One-off runs of an earlier 64-clock form of the bench on the schematic, not kept as records,
       recovered within 9 to 11 clocks at every corner
   * - 20
     - (review row 18) a 2048-clock -3 dBFS sine at 937.5 Hz on the schematic at tt gave 66.6 dB SNDR over 0 to 5 kHz with
       gear, against 90.0 dB for the ideal loop on the same record, with the error in a few episodes.
     - high
     - the slips of row 13 are the likely cause: with them mended and counted at zero in every loop run, a
       transistor spectrum now loses less than 5 dB to the ideal loop on the same record (row 25). The
       model with its noise off must later give the transistor figure within 3 dB.
     - ``make review-spectrum`` in the form of row 25 (doc/records/review-spectrum.txt, 2026-12-24, tt,
       extracted integ1 and the other blocks schematic, noiseless): 87.43 dB against 92.31 dB for the
       ideal loop, a loss of 4.89 dB, with no slip. ``make review-spectrum-model`` runs the model at tt
       with its noise off on the same input and analysis (doc/records/review-spectrum-model.txt,
       2026-12-24): 87.61 dB against the same 92.31 dB for the ideal loop, 0.18 dB from the transistors,
       within the 3 dB asked.
   * - 21
     - the blocks were run only at the four corners of the specification, so a block that stops working
       where process, supply, temperature and the passives cross would go unseen.
     - medium
     - each block's shortest bench runs once at four crossings: ff at 1.98 V and -40 C, ff at 1.62 V and
       85 C, ss at 1.62 V and -40 C with resistors and capacitors low, and ff at 1.98 V and 85 C with them
       high (review/crossings.toml, outside signoff/ so that CI does not run it).
     - ``make review-crossings`` (schematic, ``doc/records/review-crossings-*.txt``): every row that these benches
       bear is met at all four crossings (least figures: ota1 gain 72.4 dB, integ1 settling at most 345.7
       ns, phase margins at least 58.6 degrees), the bias starts at each, the ota1 saturation margin is at
       least 211 mV, and the sampling residual is at most 0.0034%. quantizer_check reports 16 to 24 code
       errors of 524 there, as at tt, where its test inputs 20 mV from the nominal thresholds meet trip points up
       to 19 mV inside them (row 22). No block needed mending. The records were made again on 2026-12-24
       with the margins taken from the folded phase (row 23), and every figure came out as before.
   * - 22
     - the model needs the comparators' real trip points and the spread of the ota1 and comparator
       offsets, which no bench measured.
     - medium
     - a trip-point bench ramps 160 mV across each nominal threshold at the loop's strobe rate and an ota1
       offset bench closes ota1 in unity gain; both run with 30 fixed-seed mismatch samples at tt and
       without mismatch at every corner. The comparator offsets miss the plan's aim, listed in
       signoff/pending as comparator_offset; the loop shapes them like quantization noise and the model
       will carry the measured trip points (doc/notes/comparator-trip-points.md).
     - ``make review-mismatch`` (doc/records/review-mismatch.txt): ota1 offset sigma 1.75 mV, comparator
       offset sigma 18.1 to 24.3 mV; ``make review-trip-corners`` (doc/records/review-trip-corners.txt):
       the outer trip points lie 13 to 19 mV inside the loaded ladder's thresholds at tt, ss_hot and
       ff_hot, while at ss_cold comparator 0 lies 12.6 mV outside and comparator 6 within 1.4 mV; tests
       trip-1 to trip-5 in tests/measure.test.
   * - 23
     - the OTA benches took each phase margin from the loop gain's continuous phase, which the 1 Gohm
       bias paths of the hold networks lift by a whole turn below 10 kHz, so with the extracted ota1 the
       phi1 network read a turn high at every corner: ota1_hold_pm printed 434.8 degrees at ff_hot and,
       at the other corners, the reset network's figure in place of the lower phi1 one.
     - high
     - ota1_ac and ota2_ac take each margin from the principal phase at crossover, folded into (-180,
       180], so a lag between 180 and 360 degrees reads as a negative margin
       (doc/notes/hold-margin-phase-wrap.md).
     - rows ota1_hold_pm and ota2_hold_pm in the CI run of 2026-12-24: ota1 83.1, 96.8, 89.5 and 74.8
       degrees at tt, ss_cold, ss_hot and ff_hot; the ota2 fault still read 25.1 degrees at tt and was
       caught.
   * - 24
     - (review row 19) the CI run of the drawn design took 92.5 minutes, and a rerun in a clean clone 114
       minutes with two more ngspice runs beside it, of the 120 that a landing allows, before the model
       bench at four corners, its fault's reruns, the decimator and the flow were in. The loop bench's three
       mismatch samples, which start when the short benches free their cores, ended last while simulating
       a 128-clock sine that no row reads.
     - high
     - a mismatch sample of the loop bench stops after the DC test, 234 clocks with the reset in place of
       362; each parameter of the model comes from a block bench of a few minutes on one core, run once
       a corner and kept for the loop bench there, and no fault reruns a whole-modulator bench; every
       run but the loop's corner runs yields its core to them.
     - doc/records/ci-time.txt: the CI run of commit 0025009 in a clean clone, both configurations and both
       planted faults, took 76 minutes, with the mismatch samples ending 65 to 68 minutes in after 2526 to
       2660 s of analysis each, and the clocks of each whole-modulator bench in a table. The model bench
       is not built, so a run within 100 minutes with it and its fault stays open in signoff/pending as
       ci_time, with the estimate of what they add. The first CI run with the model bench, the
       decimator, the flow and all four faults (a commit that did not land, 2026-12-24) took 113 minutes.
       The block simulations then ran twice at each corner and all five again in the fault, every run
       had the same priority, and signoff's slots, one a core, queued the other benches behind the
       loop's runs (doc/notes/ci-time-queue.md). Block and strobe-delay runs are now kept and shared
       (tests/runs.test), every run but the loop's corner runs yields (nice), and signoff has twice as
       many slots as cores: the CI run of commit 091576a took 82 minutes with every bench and fault,
       SIGNOFF PASS on both configurations, and its table of clocks by bench; the 30-minute aim stays
       open in signoff/pending as ci_time.
   * - 25
     - (review row 20) the spectrum record of row 20 needs 2125 clocks, about five and a quarter hours of
       one core, longer than a working session, so it never ran after the slips were mended.
     - medium
     - the record is 1024 clocks of a -3 dBFS sine at 1250 Hz, two whole periods, after 13 clocks in reset
       and 16 to settle, against the ideal loop on the same input and analysis. With 1024 points a bin is
       625 Hz wide and the band holds bins 1 to 8: the tone's Blackman lobe on bins 0 to 4 is the signal,
       and the mean power of bins 5 to 8 is scaled to all eight (measure::sndr_periodic_db, tests
       periodic-1 to periodic-8). The loss against the ideal loop is the figure, because so short a
       record reads the ideal loop itself differently with the tone's bin and phase.
     - ``make review-spectrum`` (doc/records/review-spectrum.txt, 2026-12-24): 87.43 dB over 0 to 5 kHz
       on transistors at tt (extracted integ1, the other blocks schematic, noiseless transient) against
       92.31 dB for the ideal loop, a loss of 4.89 dB, within the 6 dB that separates a clean loop from
       the 23 dB of row 20, and no slip in 1054 clocks; 10503 s of one core, partly beside a CI run. Where
       the remaining 4.9 dB enters was not traced, since it is below the 6 dB at which the in-band error
       is to be followed by 128-clock segment.
   * - 26
     - (review row 21) the comparator trip points spread with a sigma of 18.1 to 24.3 mV over 30 fixed-seed
       samples, and the model takes the nominal trip points only, so no SNDR figure sees the spread.
     - medium
     - the model bench also prints the SNDR with each comparator's trip point moved by a fixed-seed draw
       with that comparator's sigma over the 30 samples, beside model_sndr, and the datasheet states the
       spread and its cost.
     - model.sndr_spread_db at every corner, printed by the model bench in the CI run; the datasheet's
       section on the behavioural model.
   * - 27
     - (review row 22) after 16 clocks at 1.25 FS the loop stays clipped for some clocks once the input
       returns to +0.25 FS, and nothing told a user how long an overload blinds the monitor.
     - low
     - the datasheet gives the recovery at each corner from the overload bench's printed codes.
     - the overload bench's codes in the CI run of 2026-12-24 (integ1 extracted, other blocks schematic):
       code 7 for 12 clocks after the step back at tt, 9 at ss_cold and ss_hot and 11 at ff_hot, and the
       mean code within 0.45% FS from the 16th clock; the datasheet's section on overload.
   * - 28
     - the datasheet gave the OTA currents and unity-gain frequencies without their fixed 1 uA reference.
     - low
     - the ota rows and sentences name that reference.
     - benches/ota1_ac.sp and benches/ota2_ac.sp.

# Comparator trip points, and a strobe too fast to measure them

The trip-point bench first strobed the quantizer every 100 ns on a continuous ramp. The outer comparators
then tripped up to 110 mV from their thresholds and the thermometer showed bubbles, because each strobe's
kick on the 1 pF tap decoupling and on the input sources had no time to settle before the next one. The
bench now strobes at the loop's own rate (640 kHz, high for 480 ns), loads each input with 0.5 pF as an
estimate of v2's load in phi1, and ramps 160 mV in 2 mV steps across each nominal threshold. Each trip point
is the split of a window's 80 decisions that the fewest decisions contradict, and the bench prints those
contradicting decisions too (measure::trip_point, tests trip-1 to trip-5).

Without mismatch at tt the seven trip points lie at -664.7, -444.1, -223.6, +1.0, +223.6, +444.1 and
+664.7 mV, 3.1% inside the loaded ladder's thresholds, with three contradicting decisions in all (a
``signoff sim`` run of review/mismatch.toml, schematic). The same inward shift, about 20 mV at the outer
levels, is the likely reason why the designers' quantizer_check bench, whose test inputs sit 20 mV from the nominal
thresholds, reports 18 of 524 code errors at tt. Its cause is not established. The loop shapes a
threshold error like quantization noise, and every loop row is met, so the model will take the measured
trip points rather than the ladder's.

Over 30 fixed-seed mismatch samples at tt (``make review-mismatch``) the trip-point offsets have a sigma of
18.1 to 24.3 mV (52 to 80 mV at three sigma about the mean), against the plan's 20 mV at three sigma, and one sample shows up
to 12 contradicting decisions in one comparator's window. The ota1 input offset over the same samples has a
sigma of 1.75 mV. Both are in doc/records/review-mismatch.txt.

quantizer_check itself had stopped giving figures: a toggling bit whose delay measure found no edge voided
the whole run, although the deck presets that measure to -1 and counts it as missing. The bench now lists
tbit in may_fail in signoff/jersigma.toml, so the run reports the missing toggles (12 at ff, 1.98 V and -40 C in doc/records/review-crossings-ff-cold.txt) with its other
figures.

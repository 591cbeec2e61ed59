# v2 movement before the strobe counted the comparators' own kick

``make review-reset`` judged v2 at each strobe by its movement over the 20 ns that end where the strobe
crosses half the supply. With the extracted integ1 at ff_hot that came to 2.83 mV, and 1.48 mV in the
earlier record, against the review's aim of 1 mV of ringing at the strobe, and the case stood in
signoff/pending as strobe_ring_ff_hot.

Read point by point (reset_hold at ff_hot, six clocks after release), v2 was flat to 0.001 mV from 20 ns
to 5 ns before the strobe's crossing, and the whole movement came within the strobe's own edge, which
rises from the rail to mid-swing in about 0.25 ns. Up to 1.7 mV of it came in the first nanosecond after
the crossing as well. It is the comparators' kickback as their tails turn on (comparator-kickback.md),
not ota2 settling, and a window that ends at mid-swing takes in its first part.

The bench now ends the window where the strobe leaves its low rail, at 10% of the supply, and prints the
movement from there to mid-swing apart as v2_kick_mv. The record of 2026-12-24 gives v2_ring_mv of 0.138 mV
at ff_hot and 0.079 mV at ss_cold, within the 1 mV aim, and v2_kick_mv of 2.97 mV at ff_hot and 0.13 mV at
ss_cold.

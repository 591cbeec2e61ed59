# Settling and hold windows of the integ1 step bench

The first reading of the step bench gave 759 ns, the whole phi2, at tt (schematic). The final value had been taken at
the half-supply crossing of p2's falling edge, where the phi2 switches already inject their channel
charge, so the waveform never came within 0.1% of that value before it. The hold droop, read at the next
p2 rise, likewise caught the kick that integ2's sampling switches give v1 as phi1 ends.

The final value is now taken 10 ns before p2 falls, and the hold is read from there to 5 ns before p1e
falls. The injection at the edges is a separate error, which the model takes from the droop figure.

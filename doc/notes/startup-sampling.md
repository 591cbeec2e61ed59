# Start-up judged on single samples of a switched output

The first start-up bench read each output common mode once a clock, 300 ns into phi2, and missed the
20 us row at ss_cold (27.9 us) and ff_hot (23.2 us) on the schematic. The v2 common mode moved by tens of
millivolts from clock to clock with the loop's activity and the comparators' kick, more than the 2% band
of 18 mV, so a settled circuit kept leaving the band. Its running reference, taken after 15 us, had not
settled either.

The bench now averages the bias voltage and both common modes over each whole clock, runs the reference
for 30 us and takes the mean of its last four clocks. With the kick compensated in the comparators, the CI
run of 2026-12-23 gives 9.2 to 10.8 us at the four corners (schematic).

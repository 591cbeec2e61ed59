# Comparator kickback onto v2

At each strobe the seven comparators drew gate charge from v2. In the whole modulator at tt (loop bench, schematic) the high side
of v2 fell by about 100 mV and the low side by about 40 mV within 3 ns, so the differential input moved by
about 60 mV during the decision, and decisions with 50 to 100 mV of margin came out wrong. ota2 drives v2
with a 1.45 uA output stage, so it recovers in tens of nanoseconds, after the latch has decided.

Each input now has a dummy device of the same size whose gate is on that input and whose source and drain
are switched by a buffered copy of the strobe. Before the strobe the dummy's channel holds about the charge
that the input device takes when its tail falls; at the strobe the dummy turns off and returns that charge
to the same input. On the schematic, the differential kick at 1.2 V and 0.6 V fell from -62 mV to -2 mV, and a 20-clock run of the
loop bench at tt (LOOP_TIMING=20, schematic) gave one wrong decision, 32 mV inside the outer threshold,
where there had been nine.

The offset target of 20 mV at 3 sigma is not met: ten fixed-seed copies at tt gave 19.5 mV sigma. The loop
shapes threshold errors like quantization noise, so the DC and code rows do not depend on it, but the model
will carry the measured thresholds.

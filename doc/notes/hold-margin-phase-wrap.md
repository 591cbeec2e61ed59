# Hold-phase margin read a turn too high

In the CI run of the drawn design the ota1_ac bench printed a hold-phase margin of 434.8 degrees at
ff_hot, where the schematic had given 76.9 degrees. The bench took the loop gain's continuous phase
(cph), and with the extracted ota1 the phase of the phi1 network ran a full turn high from a few
kilohertz up, so the margin at the 9.8 MHz crossover came out 360 degrees high. Folded into one turn it is
74.8 degrees, which meets the row, but the printed figure is wrong and the row passed on it.

The cause is in the bench, not the circuit. In the hold networks the summing nodes and the common-mode
control take their DC levels through 1 Gohm, and between 250 Hz and 4 kHz those paths lift the loop
gain's continuous phase from +25 to +195 degrees, so cph carries a turn that the principal phase does not
(a rerun of the CI deck at ff_hot, with the loop gain of the phi1 network written out, showed it).

Fix: ota1_ac and ota2_ac now take every margin as 180 degrees plus the principal phase of the loop gain at
crossover, folded into (-180, 180]: a lag between 180 and 360 degrees reads as a negative margin, and
only a lag beyond a whole turn, which these loops of two and three poles do not reach, would read wrong.
The same ff_hot deck then printed 74.7 degrees, and ota1_ac at tt printed 83.1 degrees (``signoff sim signoff/jersigma.toml ota1_ac --corner tt``).
The wrap was not only at ff_hot: at tt the phi1 network's margin is 83.1 degrees, and the 101.3 degrees
printed in the CI run of the drawn design was the reset network's, the lower of the two once the phi1
figure had been read a turn high. The CI run of 2026-12-24 with the folded phase gave ota1_hold_pm of
83.1, 96.8, 89.5 and 74.8 degrees at tt, ss_cold, ss_hot and ff_hot, where the run before had printed
101.3, 117.7, 101.1 and 434.8, so the wrap was at every corner. ota2's hold figures did not change. The
ota2 fault (nulling resistor shorted) still reads 25.1 degrees at tt on ota2_hold_pm with the folded
phase, against the 45-degree limit, and that CI run caught it.

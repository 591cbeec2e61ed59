# Hold-phase margin read a turn too high

In the CI run of the drawn design the ota1_ac bench printed a hold-phase margin of 434.8 degrees at
ff_hot, where the schematic had given 76.9 degrees. The bench takes the loop gain's continuous phase
(cph), and with the extracted ota1 the phase of the phi1 network started a full turn higher at low
frequency, so the margin at the 9.8 MHz crossover came out 360 degrees high. Folded into one turn it is
74.8 degrees, which meets the row, but the printed figure is wrong and the row passed on it.

The phase must be folded into one turn before the margin is taken, in every network of the bench. That
change was not made in this round, because the CI run of the drawn design had already been made; the case
stands in signoff/pending as ota1_hold_pm_wrap.

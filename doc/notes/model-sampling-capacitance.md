# Sampling capacitance of the model taken from the unit capacitors

The noise bench sums the kit capacitance of the seven sampling units of the extracted integ1 (1442 fF a
side at tt), while the dac1_charge bench measures what each DAC1 bit delivers to the summing node, wiring
included (86.8 fC a unit, 1519 fF over the 7 units at 0.4 V). A model that took Cs1 from the first and the
DAC from the second would have put the DAC 5.3% above the input path and moved the mean code of the
+0.25 FS test by about 1.3% FS, while the transistor loop reads +0.14% FS at tt. The wiring between the
bottom-plate tracks and the top-plate columns of the array adds to both paths alike, and the unit sum sees
only one of them. This was found by comparing the two benches' figures before the model ran.

The dac1_charge bench now also steps the input by 0.2 V differential in one clock at a pattern that turns
no bit, and scales that step by the known charge as it does the bits. It gives Cs1 as the input charge
sees it, 1518.1 fF a side at tt against 1518.8 fF for the DAC, and the model takes Cs1 from there. The
model's mean code then reads -0.07% FS at tt, 0.21% FS from the transistors (loop bench, `signoff sim` at
tt, 2026-12-24).

# Common-mode feedback frozen during reset

The first integrator step bench showed both outputs of ota1 near the upper rail during reset and a 33%
overshoot on the first step after release. While rst is high the clock generator holds phi1, and the
switched-capacitor common-mode feedback was clocked by p1 and p2, so it stopped refreshing. Its control
node kept whatever charge the initial operating point gave it, and nothing moved it back towards vb.

The clock generator now makes a second pair of non-overlapping phases, c1 and c2, from the master clock
alone, and both cmfb instances use them. They run while rst holds the integrators. After this change the
integ1 step settles in 281 ns at tt (schematic, `signoff sim signoff/jersigma.toml integ1_step --corner tt`).

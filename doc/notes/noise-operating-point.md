# False operating point in the held-phase noise bench

The first noise estimate read 62.6 uVrms, dominated by 60 uVrms of flicker noise. The operating point under
it had the first-stage outputs of ota1 at the supply and the outputs at ground. In a held phase some nodes
are reached only by capacitors, and the bench gave them 1 Tohm paths. These lose to the gmin that ngspice
places across every junction, so the DC solution was free to settle anywhere, and it did.

The bench now uses 1e12 H inductors for these paths. They are noiseless shorts at DC, and above 1 Hz their
impedance stands far above that of the capacitors they bridge. The bench also fails when a summing node or
an output sits more than 0.1 V from vcm. With the running operating point the estimate is 46.6 uVrms at tt,
85 C (schematic, noise bench).

# Summing-node coupling in the first capacitor array

The first arrangement of the integ1 array ran two top-plate tracks on met5 over every column, one for
each side's net. The extracted netlist then held 107 fF between sp and sn, about 4% of Cf1, which couples
the two summing nodes through the whole of phi2 and is not part of the integrator's design.

Each column now carries exactly one top-plate net (sp, sn, tpp, tpn, tpp, tpn, sp, sn from left to right),
and the unit plan puts every unit under the track of its own top-plate net. The extraction of that layout
(signoff run of signoff/integ1.toml, capacitance only) gives 13.7 fF between sp and sn, 221.7 and 218.8 fF
from sp and sn to everything else, and 188.0 and 188.4 fF on tpp and tpn. The bottom-plate nets are not
balanced yet (266.6 fF on bpp against 246.7 fF on bpn), because the switches all sit on the left edge; the
input sees that difference only as a common-mode load on its 1 kohm source.

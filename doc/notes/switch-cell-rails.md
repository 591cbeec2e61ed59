# Switch cells that share a rail

The switch cells were first 6.41 um tall, with the generators' guard rings under the met1 rails. Two rows
mirrored about a shared rail then put the contacts of both rings within the local-interconnect contact
spacing (mcon.2) of each other, so a cell that passed DRC alone failed beside its neighbour.

The cells are now 6.85 um tall and the rings stop 0.22 um inside the rails. A test placement of the three
sizes in three mirrored rows was clean in Magic's full rules, and cmfb and integ1, which abut the cells
that way, pass DRC in both the kit's KLayout deck and Magic.

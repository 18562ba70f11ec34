# DC code sweep falls back to gmin stepping

**Seen.** The first code sweep was a DC sweep of the whole circuit, with each code started from the solution of the one before. Every code fell back to dynamic gmin stepping and took 10 s to 25 s, so one sweep would have taken over an hour. The DC solver failed at every point even when nothing changed between points.

**Cause.** First taken to be a sink and cascode stack of the bias block that Newton could not settle at a quarter of a microampere. The real cause, worked out later in the note "DC sweeps in ngspice's HSPICE mode", is the simulator mode that sign-off uses, in which every point of a DC sweep starts again from the junction initial guess, from which Newton fails on this netlist. Started from the previous point, the same stack converges in a few iterations.

**Fix.** The sweep bench steps the codes in a transient instead, which starts from a ramp of the supply rather than an operating point and runs with KLU. Each code is held 10 us and RE is sampled just before the next edge. Newton converges in 3 to 5 iterations a time point there, and both cells' sweeps of 256 codes take several CPU minutes (the README gives the measured times). This costs more CPU time than a DC sweep would.

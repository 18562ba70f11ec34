# DC code sweep falls back to gmin stepping

**Seen.** The first code sweep was a DC sweep of the whole circuit, with each code started from the solution of the one before. Every code fell back to dynamic gmin stepping and took 10 s to 25 s, so one sweep would have taken over an hour. The DC solver failed at every point even when nothing changed between points.

**Cause.** The bias block alone shows it, and so does a stack of three devices: an nfet_01v8 4/4 sink, an nfet_01v8 2/1 cascode with its source 0.22 V above its body, and a 2.2 Mohm load. Newton's method does not settle on that stack at a quarter of a microampere, with any of the tolerances, iteration limits, shunt conductances or solvers that ngspice offers. With the cascode's body on its source, or with more current, it converges. The cascodes need their body effect, so the circuit was not changed for the simulator.

**Fix.** The sweep and load benches step the codes in a transient instead: each code lasts 6 us and RE is sampled just before the next edge, when the loop has settled to well under 0.1 LSB. Newton converges in 3 to 5 iterations a time point there, and a sweep of 256 codes takes several CPU minutes (the README gives the measured times). The transient is run with KLU, from a ramp of the supply rather than an operating point. This costs more CPU time than the plan's budget assumed for a DC sweep.

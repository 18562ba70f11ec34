# KLU and the operating point

**Seen.** With `.option klu`, a deck whose code pins were driven by behavioural sources that depend on a node failed Newton and both kinds of gmin stepping at its operating point, and needed about 3,400 iterations of source stepping. At ss_cold the transient operating point of the sweep failed with "timestep too small" under KLU, leaving nodes at tens of volts, and that of the stability bench had not finished after five minutes. The same decks converge with the default sparse solver.

**Cause.** Not found.

**Fix.** Only the sweep and load benches use KLU, because they are the longest runs. They drive the code pins from plain pulse sources and take no operating point: they start with a 10 us ramp of the supply, the bias current and the working electrode, and hold code 0 until 100 us. Every other bench uses the sparse solver.

# KLU and the operating point

**Seen.** With `.option klu`, a deck whose code pins were driven by behavioural sources that depend on a node failed Newton and both kinds of gmin stepping at its operating point, and needed about 3,400 iterations of source stepping. At ss_cold the transient operating point of the sweep failed with "timestep too small" under KLU, leaving nodes at tens of volts, and that of the stability bench had not finished after five minutes. The same decks converge with the default sparse solver.

**Cause.** Not found.

**Fix.** Only the sweep and load benches use KLU, because they are the longest runs. They drive the code pins from plain pulse sources and take no operating point: they start with a 10 us ramp of the supply, the bias current and the working electrode, and hold code 0 until 100 us. Every other bench uses the sparse solver.

**Later.** With the drawn core extracted, the default solver became several times slower than KLU, so we looked again. KLU's trouble comes from the behavioural sources that read a node (`v = v(vdd) * v(...)`), not from the circuit. The stability bench with its code and test pins on plain DC sources, set by `alter` for each case, took every operating point by gmin stepping under KLU at ss_cold, with the same nine phase margins as the default solver to 0.001 degrees, in half the time (335 s against 680 s on the extracted core). The test-mode bench with its pins driven by bridges at supply levels and PWL sources ran in 280 s under KLU against 909 s on the default solver, with the same readings, where the behavioural version under KLU had taken three times the Newton iterations and read tp 1.5 mV off at four codes. Both benches now use KLU. The noise bench stays on the default solver, because KLU breaks .noise.

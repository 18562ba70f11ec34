# Folded cascode headroom

**Seen.** In the first cut the bottom mirror of the summing stage ran in triode at tt (0.12 V across it against a saturation voltage of 0.16 V), and the PMOS cascodes ran in triode at ss_hot, where gate_p leaves only 0.26 V for the folded source and its cascode. At ss_hot and ff_hot, code 255 into 6 kohm, the right NMOS cascode was at the edge of saturation because gate_n is only about 0.37 V when hot.

**Cause.** Cascode gate voltages were set for tt only, and the mirror was too narrow for its current.

**Fix.** Weak-inversion folded sources (200/8) with 32/1 cascodes and a 1/1.6 cascode-gate diode balance the PMOS side. The bottom mirror grew to 40/17 and its cascode-gate diode to 0.75/6, which leaves about 40 mV over the saturation voltage at ff_hot.

# KLU with behavioural code sources

**Seen.** With `.option klu`, a deck whose code pins were driven by behavioural sources that depend on a node failed Newton and both kinds of gmin stepping at its operating point, and needed about 3,400 iterations of source stepping.

**Cause.** Not found. The same deck converges with the default sparse solver.

**Fix.** The sweep and load benches, which use KLU, drive the code pins from plain pulse sources. The benches with behavioural code sources take their operating point from a transient, which does not depend on this.

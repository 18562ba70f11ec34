# Code buffer leakage at ff_hot

**Seen.** The first code buffer drew 6.8 uA of static current at ff_hot.

**Cause.** pfet_01v8 at L=0.15 leaks about 0.55 uA per 3 um device with 1.98 V across it at 125 C on the fast corner.

**Fix.** Every pfet of the code buffer is at L=0.5, which brought the static current to 2.6 nA. The select edges stay under 7 ns at every corner.

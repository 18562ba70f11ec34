# False DNL from the solver tolerance

**Seen.** A DC sweep of the DAC core showed 0.26 LSB of DNL at tt, and the transient code sweep of the whole circuit showed 0.17 to 0.25 LSB at codes 128 and 192, where a careful run of the same step gave 0.03 LSB.

**Cause.** With the default reltol of 1e-3, ngspice accepts a node voltage about 1 mV from the answer, which is 0.17 LSB at 1.8 V. A transient with a loose truncation tolerance (trtol 50) added a similar error on top.

**Fix.** The sweep, load and offset benches run with reltol 1e-4. Their trtol is raised to 70 so that the truncation tolerance, which scales with reltol, stays at its default.

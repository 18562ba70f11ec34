# Input gm over the common-mode range

**Seen.** With both pairs conducting near mid-scale, the input gm of the first OTA would have doubled there, and with the first steering devices it still varied 1.52 times at ss_hot and 1.72 times at ff_hot, against 1.5 times in the plan's budget.

**Cause.** Where both pairs conduct, each pair keeps most of its tail current. Steering devices at 0.85 of the pair width hand too little of it to the other side.

**Fix.** One steering device for each pair, gated by the inverting input, passes its pair's current to the other pair's common source where both conduct. At 0.95 of the pair width (xsense_n 11.4/8, xsense_p 76/4) the ratio is 1.45 to 1.49 at every CI corner in the design runs. An idle tail still carries the steered current, so the overlap bench reads the pair currents, not the tail currents.

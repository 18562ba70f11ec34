# Model bins limit the total width

**Seen.** A pfet_01v8_lvt of 1500 um and a pfet_01v8 of 1200 um failed with "could not find a valid modelname".

**Cause.** ngspice picks the kit's model bin by the instance's total width, and the bins end at 1010 um, even when the width is split into fingers.

**Fix.** No instance is wider than 1000 um. Wider devices would have to be split into separate instances.

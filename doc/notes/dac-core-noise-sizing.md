# DAC core sized for the noise budget

**Seen.** At code 128 the string's Thevenin resistance and the tree's path add thermal noise at RE. At ss_hot the 289 kohm string and its first tree gave 43.3 and 20.5 nV/rtHz at 1 kHz (`signoff sim signoff/jerstat.toml noise --corner ss_hot`, OTA extracted, other blocks schematic), against a budget of 30 nV/rtHz for both, which the quieter input stage of the next stage needs.

**Cause.** The Thevenin resistance at mid-scale is a quarter of the string, and res_high_po is about 18% higher at ss_hot than at tt. The tree's lower levels were 1/0.15 nfets with 3/0.35 pfets, up to 36 kohm of path at ss_hot.

**Fix.** The string is 313 units of 5.73 x 3.78 um, 90 kohm at tt and 107 kohm at ss_hot, which gives 24 nV/rtHz on its own and leaves about 14 kohm of tree path in the budget. We kept the plan's string current and spent the rest on the tree, because a lower string costs current twice (every 10 kohm less is about 2.5 uA, 4.5 uW at tt, and the power row must keep room for the next stage), while the tree's path costs only gate area and select-line load. The tree's widths grow as 2^(level/2) from 2/0.15 and 6/0.35 at level 0, which gives the least gate area for a given path, because level L has 2^(7-L) muxes. Levels 3 to 7 keep l = 1 pfets against leakage at ff_hot. `scripts/tree_path.py` prints the worst path over the range: 5.1 kohm at tt, 8.5 kohm at ss_hot and 24 kohm at ss_cold.

The same noise run on the schematic core then gave 24.2 nV/rtHz for the string and 11.5 for the tree, 26.8 together. The widest unit also halves the string's mismatch, to 0.63% a unit. The string draws 20.0 uA at tt (core bench, schematic), and the macro's quiescent power rose from 106.7 uW to 131.6 uW (power bench at tt, schematic core).

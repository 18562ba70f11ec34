# Tree leakage at ff_hot

**Seen.** With pfet_01v8_lvt at L=0.35 in every switch of the tree, the DAC core's DC sweep at ff_hot showed 0.75 LSB of transfer error and 0.79 LSB of DNL at the 127 to 128 step.

**Cause.** The off switches of the upper levels see up to VDD across them near the top of the range. At 125 C on the fast corner the short low-Vt pfet has a threshold near 0.03 V and leaks tens of nanoamperes into the string, whose source resistance is up to about 65 kohm.

**Fix.** Levels 3 to 7 (62 switches) use a long pfet (8/1, two fingers) with a 4/0.15 nfet. The pfet leaks 5.3 nA/um instead of 255 nA/um, and the ff_hot transfer error of the core fell to 0.075 LSB. The leaf levels keep the short switch, which has only a few taps behind it.

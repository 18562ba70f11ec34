# Core bench read too early after a major carry

**Seen.** The first core bench held each code 1 us and read vdac at the end of the hold. At tt on the schematic it gave a DNL of -0.66 LSB at code 129 and an INL of +0.64 LSB at code 128, with smaller spikes at 64, 96, 144, 160 and 192, and 0.23 LSB at ss_cold. The codes after each spike were clean.

**Cause.** A major carry switches every level of the tree at once. The charge it injects moves vdac, the OTA (which follows vdac into the cell, as in the macro) is kicked, and while its loop recovers the pair's common source moves and couples back onto vdac through the input capacitance, against the tree's path of several kohm. At 1 us after the edge that was still 3.7 mV at tt.

**Fix.** Each code is held 3 us. The worst DNL then fell to 0.023 LSB at tt and 0.017 LSB at ss_cold on the schematic. A longer hold costs little, because the simulator's time points sit at the code edges, not in the holds.

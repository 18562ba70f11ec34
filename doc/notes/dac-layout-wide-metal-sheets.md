# Wide-metal spacing at the vss sheets, and via1 on the strip straps

**Seen.** DRC of the redrawn core failed in both decks in three ways. The metal2 sheet over the units came 0.25 um from the tap jogs above it and 0.2 um from the entry lines at its right end (KLayout's m2.3ab, Magic's met2.3b). The holes in the metal3 sheet around the level-0 drops left 0.3 um (m3.3cd, met3.3c and met3.3d). The via1 cuts at the ends of the metal1 straps along the slices' strips had too little metal1 around them (via.4a and via.5a).

**Cause.** Metal2 and metal3 wider than 3 um take wide-metal spacing, 0.28 um and 0.4 um, and both sheets are several micrometres wide. Via1 needs 0.085 um of metal1 on two adjacent sides besides 0.055 um all round, and a strap 0.26 um tall leaves only 0.055 um on both long sides. On the level-2 and level-3 nfets the strap also stopped where the li ended, short of the cut.

**Fix.** The metal2 sheet now ends 0.35 um below the tap jogs and at the edge of the dummy column, the metal3 sheet keeps 0.45 um around each drop, and the straps are 0.32 um tall and run to both ends of the diffusion. Both decks then reported no errors.

# Level-0 tracks coupled to every unit they pass

**Seen.** With the level-0 output tracks on metal4, a vss sheet of metal2 over the units and another of metal3 under the tracks, the extracted core still held 1,399 capacitors between tree nodes and taps, about 3 aF each. Every level-0 track was coupled to the taps at both ends of every unit that it passed over, with the same value for each unit.

**Cause.** Magic couples metal above a res_high_po body to both terminals of that resistor, whatever shields lie in between. In small test cells, a metal4 line over one body with full metal2 and metal3 sheets under it still got 1.4 to 1.9 aF to each head. The same line over the heads alone, or 1.5 um or more from every body, got none. Sign-off simulates every capacitor that Magic writes, however small.

**Fix.** The five tracks furthest from the band now run in the middle of the gate region, 1.6 um from the bodies of their own row and of the next one, and only the three nearest the band run over the resistors, where they pass at most four units. Each pair drops at the boundary of its two cells, clear of the tap jogs, and vss lines of metal4 part the groups of tracks. The capacitors between tree nodes and taps fell to 559, and 256 of them couple a level-0 output to its own two taps.

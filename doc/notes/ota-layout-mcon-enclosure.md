# Metal1 short of the last mcon in a source or drain strip

**Seen.** The first GDS of `layout/ota.py` matched in LVS, but both DRC decks flagged 16 places with the same fault: KLayout's 791_m1.4 (metal1 enclosure of mcon under 0.03 um) and Magic's met1.4. All of them were in the rows with 2.5 um and 4 um fingers (the class-AB nfets and the NMOS cascodes), at the top of a source or drain strip.

**Cause.** The script spread the mcon column over the whole length of the strip's li, and the metal1 strip ended at the li's end. Where the li length left no slack after a whole number of mcon pitches, the last mcon sat flush with the end of the li, so the metal1 had no enclosure there. Rows with longer fingers left slack by chance and passed.

**Fix.** The mcon column now stays 0.06 um inside the li at both ends, and the metal1 strip still runs to the li's ends, so every mcon has at least 0.06 um of metal1 around it. Both decks then reported no errors.

# Level-0 pfet gate contact between two rules

**Seen.** In the first DRC run of the unit array, KLayout reported m1.3ab (metal1 wider than 3 um needs 0.28 um to other metal1) at 240 places, and Magic reported the same rule as met1.3b. Each place was the metal1 vertical from a pfet's gate contact, 0.26 um from the metal over the resistor heads. Moving the contact 0.025 um away from the heads cleared that. Magic then reported licon.9 + psdm.5a (a poly contact at least 0.235 um from p-diffusion) at the same contact in every cell. That run also found two slips in the band. The islands of a level-1 or level-2 mux left their lvtn 0.30 um apart (lvtn.2 wants 0.38 um), and the fourth metal4 join of the selects landed above the ends of the metal3 lines that it joins.

**Cause.** The contact bar of the two pfet fingers sits between the pfet's diffusion and the heads of the unit's own resistor. Where two units share a node, one sheet of metal1 covers both heads, so it is wider than 3 um and takes the wide-metal spacing. The 16 places without the error were the row ends, where a head stands alone and is narrower. Between the two rules the contact's centre has a window of 5 nm, at 2.875 um from the cell's edge, where the vertical clears the joint by 0.285 um and the contact clears the diffusion by 0.24 um.

**Fix.** The contact and its vertical sit at 2.875 um, inside the window. The pfet islands of the narrow band columns moved 0.1 um to the right, and the select lines run up past the last join. Both decks then reported no errors, and netgen matched the layout. A change to the cell's widths or to the joint metal must keep this window open. Since the level-0 pfet became a single finger, its gate contact sits left of its diffusion and its metal1 rises to the select tracks above the pfet instead of passing the heads, so the window no longer binds.

# Contact cuts off the manufacturing grid

The first DRC of the drawn core (`signoff run signoff/khot_core.toml`, KLayout deck and Magic alike) reported licon.3 and ct.1 on cuts that were 0.165 or 0.175 um instead of 0.17 um (177 licons, and 321 mcons too narrow or 1048 too long). Each cut was centred on its strip, and a centre on a 2.5 nm point left both edges halfway between grid points, where each was rounded to the 5 nm grid on its own. Snapping the centre before adding the half size cleared the widths.

The next run still reported licon.2, ct.2 and mcon.2 at 0.165 um along the tap rails. There the start of a row of cuts was off grid and every cut was rounded on its own, so the pitch alternated between 0.335 and 0.345 um. The row start is now snapped once and the pitch of 0.34 or 0.36 um is added to it, which keeps every cut on the grid at its exact pitch. Both decks then found no violation of this kind.

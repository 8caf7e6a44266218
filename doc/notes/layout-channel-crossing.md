# Channel lines from both bands on the same track

The first version of the layout script could not order the channel buses: it stopped with a cycle among ctat_drive, ctat_gate, ptat_bias, ptat_drive and vss. Every mirror column sends up to five met2 lines down into the channel at 1 um pitch, and the blocks below sent their met2 lines up at positions that fell within 1 um of them. A line coming down must then end on a bus above the bus of the line coming up, and with dozens of such pairs the constraints contradicted each other.

Lines from the lower band now change to met4 at the channel's lower edge (via2, a met3 pad and via3) and climb to their bus in met4, so only the mirror and resistor lines use met2 in the channel. The two layers never meet, the buses are packed by their extent alone, and the capacitor top plates arrive in met4 in the same way.

# Reset one-shot slowed by its drawn wiring

The first drawn timing block lengthened the dead time at ss_cold from 29.9 and 31.6 ns to 43.9 and 46.9 ns, 1.22% and 1.16% of the periods (osc bench, ss_cold, comparator schematic as it was before its input pair was enlarged). The comparator delay did not move. The time from the fall of cmp to the fall of rst went from 4.6 to 17.4 ns, almost all of it in the one-shot: q had 16 fF of wiring against the 3 fF estimate, r1 and r2 about 13 fF each, and q coupled 3.8 fF to r1, which falls as q rises.

The devices were placed by kind, with the q cap, the refill resistor, the discharge switch and the first inverter at opposite ends of the channel. The one-shot now sits together: the discharge switch xqa beside the cmp reset switch, the q cap and the refill resistor next to it, and the driver and buffer pfets directly above their nfets. That took q to 10.3 fF, r1 and r2 to 7.1 and 6.9 fF and cmp from 12 to 4.1 fF, and the hold from the fall of cmp to the fall of rst to 12 ns at ss_cold.

The hold is still about three times the 3 to 4 ns of the schematic. With the present comparator the dead time is 0.64% and 0.55% of the periods at ss_cold and the row holds at every corner, so the devices keep their sizes. With the earlier comparator it was still 1.12% and 1.07% (1 ns step), and a 100 kohm refill resistor alone brought it only to 1.02% and 0.96%. A comparator with a longer delay would need the refill resistor lowered and the devices that end the reset (xq1n, xq2p, xq3n) doubled against their drawn loads.

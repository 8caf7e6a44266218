# Comparator trip below the threshold

With the larger input pair and feed-forward cap of the comparator, the osc bench stopped at its dead-time measure at tt and ss_cold (osc bench and the block bench, schematic). The ramp never reached vth: the comparator tripped 0.4 mV below it at tt and 1.1 mV below it at ss_cold, so there was no crossing to start the dead time from. The ramp also slows by about 12% over its top third, as the input pair's gate charge moves with it, so a line through its lower part does not give the crossing either (it put the trip 194 ns after that line at tt).

The dead time now starts at the ramp crossing vth where the ramp reaches it, and at the ramp's peak where the comparator trips first. The block bench prints how far below vth the peak lies (trip_below_mv). A trip below vth is a small offset of the threshold in both phases and cancels in the ratio like the rest of the comparator offset.

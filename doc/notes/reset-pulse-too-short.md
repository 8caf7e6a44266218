# Reset pulse shorter than the discharge

Once the feed-forward cap made the comparator release fast, its output pulse fell to about 5 ns at ff_hot, and the 2 um reset switch left 3.4 mV of the 0.36 V ramp on the capacitor when it opened (osc bench, ff_hot, schematic). A residue that depends on the ramp's overshoot does not cancel between the two periods. The reset switch was widened to 4 um, which brings the discharge time constant under 1 ns, and the ramp now restarts from about -1 mV (the switch's own charge, the same in both periods). The osc pulse is stretched separately by an RC pull-up in the output buffer, so the reset pulse can stay short without making osc shorter than 140 ns.

The stretcher is now emptied by rst instead of cmp, because the faster comparator's pulse became too short for it (osc-pulse-ss-cold.md).

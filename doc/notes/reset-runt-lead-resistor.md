# Runt reset with a lead resistor

The first lead resistor (117 kohm) sat between the ramp and the whole timing capacitor, and the ramp node kept the cmp, rst and run switches. At ff_hot and 0 degC one CTAT period came out 4.74 us among periods of 4.26 us, and the bow over temperature read 2.84% (comparator schematic with the timing block fed by ideal currents at the core's DC values).

## Cause

The ramp node was left with only the input pair's gates and its wiring, a few hundred femtofarads. As cmp began to rise, the 4 um reset switch started to conduct and pulled that light node below the threshold within a few nanoseconds, before the comparator's second stage had committed. The comparator fell back, the capacitor behind the resistor was only partly emptied, and the ramp restarted from about 0.28 V.

## Fix

The timing capacitor is split into two 15 x 15 um halves. One stays on the ramp node with the existing switches, so the comparator's input falls no faster than it did before the lead. The other charges through the lead resistor and has its own switches: 2 um on cmp, and 1 um each on rst and run_b. In the later runs of the same deck (0 to 70 degC, schematic and extracted), the first and last measured periods of each phase differed by at most 15 ns, against the runt's 480 ns.

# Conversion time at ff_hot

The first whole conversions at ff_hot took 0.645 ms from start to done against the specification's 0.6 ms (convert, schematic, ff_hot, with the 31 by 31 um timing capacitor).
The CTAT period is C x R_th x 6/5 (ith has six mirror units and ictat five), so it follows the passives alone. At ff_hot both res and cap are high, and with the capacitor's junction and wire load it came to about 8.8 us against 6.9 us at tt. A 32-period conversion takes about 65 CTAT periods.
The capacitor is now 28 by 28 um (1.57 pF drawn). The CTAT period at ff_hot is 7.9 us (osc_core block bench) and the conversion takes 0.533 ms there, 0.398 ms at tt and 0.384 ms at ss_cold (convert, schematic). The shorter period makes the fixed dead time a larger share of it, and the code error at ff_hot stays at -0.36 LSB.

The conversion now takes 0.550 ms at ff_hot, 0.414 ms at tt and 0.300 ms at ss_cold (convert, schematic). The ss_cold conversion is shorter because the ramp no longer loses current near the threshold (ramp-headroom-ss-cold.md).

The capacitor was later reduced to 26 by 26 um for the conversion time of a mismatched die (see the note on that).

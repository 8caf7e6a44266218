# Conversion time on a mismatched die

Over 5 mismatch samples at ff_hot the conversion took 0.479 to 0.645 ms against the specification's 0.6 ms, while the nominal run took 0.544 ms (convert, ff_hot, drawn core extracted, 28 by 28 um timing capacitor).
The comparator's input offset, about 15 mV from its input pair and mirror, moves the threshold that the ramp must reach. At ff_hot the threshold is near 0.2 V, so the CTAT period and with it the conversion move by up to 8%. The offset cancels in the ratio but not in the conversion time.
The timing capacitor is now 26 by 26 um (1.35 pF drawn). The same run gives 0.477 ms nominal and 0.419 to 0.566 ms over the 5 samples, with code errors of -1.42 to -0.41 LSB. A row of the project's own holds the conversion time over those 5 samples at ff_hot. The shortest period, PTAT at ff, 70 degC with res and cap low, falls to about 1.8 us, still above the synchroniser's 1.5 clocks.

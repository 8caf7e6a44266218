# Comparator delay against the slow ramp

The first comparator, a PMOS pair into an NMOS mirror with 1 um loads and a common-source second stage, tripped 190 ns after the static trip point with the ramp slope of 250 nA into 2 pF (a quick comparator deck that was not kept, tt). The mirror-loaded first stage had a pole near 260 ns, and a ramp lags a single pole by its time constant, so that lag shows as a fixed time in both periods and does not cancel in the ratio. A cross-coupled (Allstot) load gave 150 ns, because the latched side sits near 0 V and the ramp's small excess current must charge it back before regeneration starts.

The fix was 0.5 um loads and input pair, which put the first pole near 20 ns, and a 133 fF cap_mim_m3_1 from the ramp input into the mirror diode. The ramp current through that cap leads the trip by about C/gm1, cancelling most of the remaining lag, and because gm1 follows the PTAT bias the lead tracks the lag over temperature. The schematic comp bench now gives 14 to 61 ns past the static trip at every corner.

The tail and the second stage now run at twice these currents and the feed-forward cap is 11.5 by 11.5 um, so the delay past the crossing is 4 to 24 ns at every corner (oscillator-dead-time.md).

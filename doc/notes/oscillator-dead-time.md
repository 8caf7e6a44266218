# Oscillator dead time

The dead time runs from the ramp crossing vth to the fall of rst, which releases the ramp. It adds to every period and moves the code by about N (td/Tctat)(1 - IPTAT/ICTAT). With the core's currents in the oscillator block bench it was 99 to 119 ns at every corner, about 2% of the CTAT period against the 1% aimed for (osc bench, before the change below). About 75 ns of it was comparator delay and 30 ns was reset: the 11 to 13 ns comparator pulse and the one-shot hold of 300 kohm into 50 fF.

## Cause

The first stage of the comparator has a gain near 10 around balance, so at tt its output n1 moves at about 0.5 mV/ns. The second stage lifts s2 only once n1 has fallen some tens of millivolts below balance, and then its 75 nA pull-up has to raise s2 by 0.55 V into about 7 fF. At tt that slew took about 60 ns of the 77 ns delay. A longer first stage does not help, because the added gate and drain charge at n1 costs more than the gain brings (a slope sweep of the comparator alone, every corner).

## Fix

- The tail has four bias units and the second stage two, so both stages run at twice the current. The comparator draws about 230 nA more at tt, about 0.28 uW.
- The feed-forward cap is 11.5 by 11.5 um. It leads the trip by about C/gm1, 65 ns at tt, and cancels most of the remaining lag.
- The one-shot refills q through 200 kohm into a 2 by 2 um cap, so the ramp is held for about 3 ns after cmp falls. The first stage of its driver is 0.25 um long now that the q edge is fast.

| corner | comparator delay, CTAT / PTAT (ns) | dead time, CTAT / PTAT (ns) | fixed dead time from the periods (ns) | ratio error (%) |
|---|---|---|---|---|
| ss_cold, before | 85 / 89 | 114 / 116 | 95 | +0.28 |
| ss_cold, after | 20 / 23 | 34 / 37 | 11 | +0.03 |
| tt, before | 76 / 70 | 106 / 99 | 55 | -0.18 |
| tt, after | 12 / 11 | 23 / 22 | -1 | 0.00 |
| ff_hot, before | 92 / 57 | 119 / 84 | 47 | -0.61 |
| ff_hot, after | 24 / 4 | 34 / 14 | -6 | +0.08 |

With the real core the dead time is 33 and 38 ns at ss_cold, 26 and 21 ns at tt, and 36 and 14 ns at ff_hot (CTAT and PTAT, oscillator periods with the real core), at most 0.93% of the CTAT period. It was 191 and 203, 108 and 104, and 122 and 87 ns before, the ss_cold figures inflated by the lost ramp current (ramp-headroom-ss-cold.md). The ratio of the periods now matches the ratio of the ramp slopes within 0.04% at every corner.

The table figures are from the osc bench, whose stand-in currents, threshold and bias now follow the core at each corner. Its old ff_hot currents (100 and 200 nA at a 0.36 V threshold) dated from the IPTAT threshold, and the real ramps there are half as steep.

## Slope dependence

The comparator lag shrinks on a steeper ramp while the feed-forward lead does not. At ff_hot the PTAT ramp is twice as steep as the CTAT ramp, so the dead times of the two phases differ by about 20 ns there, and by 3 to 6 ns at ss_cold and tt. A delay that goes as 1/slope is a fixed offset of the threshold and cancels in the ratio, so only the part that stays fixed in time moves the code. The osc bench prints that part as dead_fit_ns, the time common to both phases that fits the two periods, and the ratio error stays within 0.08% at every corner. A model that adds the two printed dead times to the periods as fixed times overstates the error at ff_hot.

These runs were made while the core had 8/16 um mirror units, a sizing since dropped. The whole-circuit code errors with the present core are in the README.

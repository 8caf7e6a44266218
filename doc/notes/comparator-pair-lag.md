# Comparator lag after the larger input pair

With the 10/1 um pair units and the 2/2.5 um load, the comparator tripped 86 ns after the ramp crossed the threshold at ss_cold, against 20 ns before (comparator block bench, schematic, with the 11.5 um feed-forward cap). The static trip was close to balance, so almost all of it was lag.

The first-stage output n1 carried 18 fF against 8 fF before, most of it the pair's drains, and its resistance rose from 5.7 to 9.2 Mohm because the longer devices have less drain conductance. The node's time constant went from 44 to 170 ns, and a ramp lags a single pole by its time constant. A larger feed-forward cap alone could cancel it only at one temperature: its lead goes as C/gm, which grows with the thermal voltage, while the lag does not. At 20 um it was on time at ss_cold but tripped 40 to 75 ns early at ff_hot, and it loaded the ramp by about 0.5 pF.

The fix has four parts.

- A 0.42/4 um diode on each side of the load, a sixteenth of it, sets a conductance on n1 that follows the bias current. By estimate the first-stage gain falls to about 8 and the node's time constant to about 50 ns. At balance both diodes carry the same current, so the trip point does not move.
- A cascode (0.42/0.15 um, gate on en) keeps the drain of the second-stage device and its Miller charge off s2.
- The nand's nmos on s2 is lvt, so the output edge starts before s2 reaches half the supply.
- The feed-forward cap is 17.5 by 17.5 um.

The second-stage device is 2.75/0.5 um. Its threshold against the 2.5 um long load moves with process, so the static trip lies 2.3 mV below balance at ss_cold, 1.2 mV below at tt and at balance at ff_hot. That shift is a fixed change of the threshold and cancels in the code. The lag past the static trip is now 14 and 18 ns at ss_cold, 12 and 8 ns at tt, and 15 and -4 ns at ff_hot (CTAT and PTAT ramps, comparator block bench, schematic without wire estimates), against 18 and 19, 6 and 5, and 5 and -8 ns for the old comparator.

The larger cap and the pair's gate load the ramp, so the CTAT period is 6.1% longer at ss_cold, 4.3% at tt and 5.5% at ff_hot than with the old comparator (oscillator periods with the real core, schematic). The ratio of the periods still follows the ramp slopes, and the timing capacitor can take that share back. At ss_cold and tt the comparator now trips before the ramp reaches vth, by the static shift above, so that bench finds no crossing to time the dead time from. At ff_hot the dead time is 33 and 15 ns against 29 and 9 ns before, and the ratio error is -0.20%, -0.28% and -0.19% at ss_cold, tt and ff_hot.

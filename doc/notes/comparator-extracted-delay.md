# Comparator delay from its drawn wiring

With the drawn comparator extracted, the osc bench (timing block and comparator with the core's currents as sources) gave dead times of 282 ns (CTAT) and 277 ns (PTAT) at ss_cold, 9.6% and 8.4% of the periods, against 17 and 16 ns (0.68% and 0.59%) with the comparator's schematic. The project's dead-time rows allow 1%. The timing block's own extraction adds about 8 ns (25 ns with the comparator's schematic).

Cause. Adding the extracted wiring capacitances of the comparator to its schematic one node group at a time (osc bench, ss_cold, timing block extracted) gave 160 ns for s2 alone, 116 ns for a, out and ga, 88 ns for n1 and 88 ns for tail, pbias and vsw. Most of it was the channel: s2, a and out ran about 50 um on neighbouring met3 tracks and met2 drops (a to s2 5.4 fF, a to out 5.9 fF), and n1 carried 32 fF of wiring against about 18 fF of devices. The delay is the first stage's more than the second's: n1 has to fall about 40 mV before the second stage's 2.75/0.5 um device lets s2 rise, and with a diode-loaded gain near 8 and a time constant near 100 ns, a ramp of 0.11 mV/ns takes about 2 sqrt(C Vn1 / (gm S)) = 2 sqrt(50 fF x 40 mV / (5 uS x 0.11 mV/ns)), about 120 ns, to get there. The feed-forward cap's lead, C/gm, was sized against the schematic's lag and covers only part of it now.

Attempts (osc bench; the sweeps of attempts 2 and 3 put the schematic's devices with the extracted wiring of attempt 1's layout, which gives about 210 ns at ss_cold as it stands, and the chosen size was then drawn and extracted):

1. Layout. The second stage's pull-up, the gate and the driver pfets moved to the lower band beside their nfets, and the nets that only the lower band uses (s2, a, ga, x2, out) take the lowest channel tracks, so their risers are short (`lowest` of the channel in layout/devices.py). Wiring fell from 17.6 to 10.4 fF on s2, 20.2 to 15.5 fF on a and 15.1 to 12.2 fF on out. The dead time fell to 213 and 210 ns at ss_cold, 192 and 188 ns at tt, 209 and 166 ns at ff_hot (signoff run of khot_timing, extracted), 7.4% of the CTAT period at worst. On the 2.8 us PTAT period at ff_hot that was still a ratio error of -2.06%, and the whole-circuit conversion at ff_hot read 2.43 LSB low, outside the specification's 2 LSB (convert bench, every analog block extracted). Spacing n1's track from its neighbours took its wiring only from 33 to 31 fF, because most of it lies inside the pair and load blocks, and was not kept.
2. More lead. The feed-forward cap loads the ramp only near the top, where the diode it feeds conducts, and there its current leads the trip by about C/gm1, which scales with the bias current and the thermal voltage as the first stage's lag does. In sweeps from 20 to 32 um a side (schematic devices with extracted wiring), the CTAT dead time at ff_hot fell steadily, to 187, 104 and 30 ns at 22.5, 27 and 32 um, while at ss_cold it stayed between about 160 and 250 ns. Drawn at 32 um and extracted, the dead time is 107 and 116 ns at ss_cold (3.7% and 3.6%), 44 and 46 ns at tt (1.1% and 1.4%) and 28 and 32 ns at ff_hot (0.5% and 1.2%), and the ratio error of the osc bench is +1.41%, -0.76% and +0.84%. The conversions read -0.17, -1.25 and -0.49 LSB at ss_cold, tt and ff_hot (convert bench, every analog block extracted, truncation included).
3. More current in the stages. Three and four pull-up units on s2 gave 141 and 96 ns at ss_cold, but only by moving the static trip early, to -3.9 and -6.0 mV at ss_cold (comparator offset bench; the project's trip row allows 5 mV), and a narrower or shorter second-stage device did the same (-22 mV for 1.2/0.25 um). Doubling every current of the comparator, with the second-stage device and the diodes doubled to hold the trip, gave 165 ns at ss_cold and a longer dead time at ff_hot (383 ns), because the lead C/gm1 halves with the current, for about 0.6 uW more, which the specification's 2 uW stretch of power cannot hold (1.57 uW now, convert bench at tt with every analog block extracted). A pmos that latches s2 once the gate has switched (214 to 217 ns) and a pmos that pulls n1 up during the reset (198 ns) gave little or nothing.

The comparator keeps attempts 1 and 2. At ss_cold the ramp is five times steeper than at ff_hot, and there the lag is mostly the time for n1 to move at the ramp's slope, which the lead does not follow. Reaching 1% at ss_cold (about 30 ns) needs a faster first stage at the same current: a lower n1 capacitance than the 10 um pair and its load allow, or a comparator whose delay does not add to the period. The dead-time rows stay pending as missed with the figures of attempt 2.

# Ramp current lost near the threshold at ss_cold

With the real core at ss_cold the CTAT to PTAT period ratio came out at 0.8482 against a DC current ratio of 0.8804, a -3.7% error, and the comparator appeared to take 162 ns in the CTAT phase and 176 ns in the PTAT phase (oscillator periods with the real core, ss_cold). The ramp rose at 83 mV/us up to about 0.27 V and then slowed to 15 mV/us over the last 80 mV below the 0.36 V threshold.

Each ramp current passes the core's NMOS output switch (gate at enable) and then the steering switch (gate at sel or sel_b) before it reaches the capacitor. At 1.1 V and 0 degC both switches run near their threshold with the ramp at 0.3 V, and the 0.42 um steering switch dropped 110 mV at 80 nA. That drop raised the source of the core's switch and starved it, so the PMOS mirror fell out of saturation and the current collapsed. The current lost depends on its own value, so it differs between the phases and does not cancel. The slow ramp also stretched the comparator delay, which falls with the slope.

The four steering and dump switches are now 4 um wide. A DC sweep of one mirror branch through both switches (ss_cold) keeps 80.4 nA of 82 nA at a 0.40 V ramp, against 25 nA at 0.35 V with the narrow switch, and the core's own switch then sets the limit near 0.42 V. The off-state leakage of a 4 um switch is about 13 pA at ff_hot. The larger sel edge charge lands while run still holds the ramp at the start of each phase. The same bench now reads a CTAT period of 4.11 us instead of 5.39 us and a ratio error of -0.25% at ss_cold. The ramp slopes match the period ratio within 0.03%, so what is left is the difference between the converting core's currents and the reference core's.

The remaining headroom, about 60 mV above the ss_cold threshold, belongs to the core's output switches, whose gates sit at enable.

These runs were made while the core had 8/16 um mirror units, a sizing since dropped. With the present 8/8 um units the mirror VSG is about 40 mV lower, which leaves the output switches more headroom.

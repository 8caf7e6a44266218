# Stale PTAT edge ending ctat_warm

A start raised within a clock of done could give a conversion whose count was one LSB high (logic bench, start right after done: n = 47 where the model gives 46, and 46 for 45, in 2 of 12 such conversions at a CTAT period of 6 us).

run falls one clock after done rises, but a PTAT trip in the last comparator delay before that still reaches osc, and the synchroniser passes it on two to three clocks later. A start that rose less than a clock after done is accepted three clocks after done, so that edge arrived inside ctat_warm and ended it. The CTAT window then opened at the stale edge instead of at the end of the first CTAT period, and M took in that first period from a discharged capacitor, which ctat_warm is there to drop, plus the clocks between the stale edge and run rising. This is the same hazard that ptat_warm's four-clock hold removes at the other phase change. The chance per back-to-back conversion is about the comparator delay over the PTAT period, a few percent.

ctat_warm now ignores edges detected in its first four clocks. The first real CTAT edge is detected one CTAT period plus two to three clocks after run rises, so the blank costs nothing while the CTAT period is longer than two clocks, and the conversion times and counts put the shortest near 3.5 us at ss_cold. A start held over the settle wait or taken later in ready is not affected. The transistor benches, which use the control through d_cosim, were not rerun for this change.

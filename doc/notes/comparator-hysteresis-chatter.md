# Comparator chatter from the hysteresis switch

With the hysteresis sink switched onto the first-stage output by the comparator output, the output chattered through about 35 transitions as the slow triangle crossed the falling threshold (a quick comparator deck that was not kept, ff_hot). The switch's gate overlap couples the falling output into the first-stage node in the direction that reverses the transition, and that node is only a few femtofarads at high impedance. A dummy NMOS of twice the switch width, with drain and source on that node and its gate on the complementary signal, turns the net kick into one that aids the transition. The same deck then showed one edge each way at tt, ss_cold and ff_hot, and the osc bench finds one osc pulse per period at every corner.

# Short osc pulse at ss_cold

The osc pulse in the PTAT phase lasted 133 ns at ss_cold against the 140 ns that the logic's toggle flip-flop is given (oscillator periods with the real core, ss_cold, before the dead-time changes). Once the comparator was made faster its output pulse fell to 6 to 9 ns, and at ss_cold osc never rose at all (osc bench, ss_cold).

The stretcher node was emptied by cmp through two 0.84 um NMOS and then refilled by its RC, and osc followed three inverters behind it. The first inverter had a 0.42/2 um PMOS, which took about 90 ns to raise its output at ss_cold, so osc rose late and fell at the same RC time, and a shorter cmp pulse left the node too little time to empty.

The stretcher is now emptied by rst, which lasts the cmp pulse plus the one-shot hold, and the second buffer stage is a NOR with rst, so osc rises with the reset and the RC only sets its end. The first stage has a 0.84/0.5 um PMOS and keeps the 2 um NMOS that limits the crossover current on the slow RC edge. The osc bench now reads 187, 196 and 218 ns at ss_cold, tt and ff_hot, the same in both phases.

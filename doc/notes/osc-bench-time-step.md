# Lost oscillator pulse from a long time step

With the drawn timing block the osc bench read a CTAT period of 7.82 us at ff_hot against 7.33 us, a ratio error of +6.7% (osc bench, ff_hot, extracted timing block, comparator schematic). In one period the comparator output rose only to 0.65 V, the ramp fell to 0.18 V instead of 0, q stayed high and no osc pulse followed, so that period lasted one and a half ramps.

ngspice had taken a single 8.7 ns step across the comparator edge, which the 10 ns maximum step allowed, and the Gear solution of that step landed halfway up the edge. Around the other edges the steps were 0.2 ns. The same deck with a 1 ns maximum step gives -0.002% at ff_hot and no lost pulse at any corner, so the runt was numerical. The osc sign-off deck and the block bench now run with a 1 ns maximum step, which takes about a minute a corner. A deck that runs this oscillator with a longer maximum step can lose pulses in the same way.

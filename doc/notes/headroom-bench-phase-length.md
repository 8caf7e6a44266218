# Headroom bench's phases too short at a crossing

With the headroom and offset benches added to the crossings, the headroom run at ff, 1.1 V, 70 degC with res and cap high failed with "fewer than three ctat periods before the ptat phase" (make crossings). Its CTAT period there is about 9 us (tc1 21.9 us, tc3 39.8 us), against 5.6 us at ff_hot and 3.3 us at ss_cold, and the CTAT phase of 32 us held only the first two periods after the 2 us hold.

Cause: the phase length had been sized for the locked corners alone, where the longest CTAT period is at ff_hot (1.5 V), and the 1.1 V phase was the shortest.

Fix: the bench averages two whole periods a phase instead of three, and each phase is 44 us below 1.5 V and 36 us at 1.5 V, where a 3 sigma slow die at ff_hot comes near 7 us. The next make crossings ran the bench at all ten crossings. The CTAT phase at ss_cold is longer than before (44 against 30 us), which costs the ramp_headroom row's 30 samples about a third more time. The same crossings run also stopped on its own netlist check, which took the kit inverter's netlist for a project cell's schematic once every project cell had a layout key; scripts/crossings.py now accepts a kit cell that signoff sim names, with a test.

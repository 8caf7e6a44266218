# Start-up judged only by settling

A start-up whose PTAT injection never released passed every start-up row. With the PTAT hold device drawn 8 um wide instead of 0.42 um, the startup bench printed a settle time of 147.5 us at ss_cold while the PTAT loop sat 23.5% above its operating point and the chain carried 76% of IPTAT (startup, schematic core with the 8/16 um mirror units of a sizing attempt since dropped, ss_cold, this slip applied to a copy). At tt the loop was 47% high and at ff_hot 78%.
The settle figure only asked that each loop stop moving, and the released share was judged at ff_hot alone, so a loop held high by its own start-up looked settled.
A loop now counts as settled only once both loop currents hold within 2% of their final values and the start-up current has fallen under 1% of the PTAT loop, because the start-up can move a loop only through current drawn from its own supply. A start-up still feeding a loop at the end of a window reports the whole window (260 us after the ramp, 220 us after enable), beyond the specification's 200 us. The released share is printed in every run as the worse of the ramp and the restart, and the project holds it at every corner and over the 30 samples at ss_cold. The slip itself is kept as a planted fault that the release row at every corner must catch. A first version that took the operating point with the start-up disabled was dropped (see the note on that reference).

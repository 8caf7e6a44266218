# Monitor pass switch lengthened the PTAT period

The process monitor first cut the PTAT path alone: a 6/0.5 um nfet pass switch carried IPTAT from the core to the timing block, and opened in a monitor conversion so that the monitor resistor could feed the ramp instead. The whole-circuit conversion at tt then read -2.27 LSB against 32 x IPTAT/ICTAT of its own core (convert bench, every other analog block extracted, monitor from its schematic), outside the specification's 2 LSB, where it had read -1.25 LSB before the monitor.

The cause is the switch's channel charge. With the switch on, its gate-to-channel capacitance (about 25 fF) and its junctions hang on the ramp in the PTAT phase only, so the PTAT period grows against the current ratio. The schematic oscillator at tt, 30 degC and 1.2 V (core, start-up, timing block and comparator, reltol 1e-4) gives a ratio factor, the period ratio over the current ratio, of 0.997 without the monitor and 0.964 with the pass switch in the PTAT path alone.

The fix puts an identical switch in the CTAT path (xpass_ctat, gated by the same mon_b), drawn beside the first with its straps alike, so both phases carry the same charge: the same run gives 0.997. In a monitor conversion the CTAT switch opens with the PTAT one in the second phase, when the CTAT current goes to the dump anyway.

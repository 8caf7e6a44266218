# Output switch acting as a cascode

The first whole-circuit conversion at tt read 39 against 37.2 expected from the reference core (convert bench, schematic, tt), 1.8 LSB off with a code that should only truncate.
The ramp showed a step of about 60 mV within a few nanoseconds after each reset in the CTAT phase (a copy of the convert bench with the oscillator nodes saved, tt). The power-down switches on the iptat and ictat outputs were pfet_01v8 devices with the gate at vss and the drain near 0.15 V, so they sat near their threshold and worked as cascodes. The mirror-side node followed the ramp a threshold above it, and when the reset pulled the ramp down, that node's charge poured into the capacitor after the reset opened. The kick differs between the two outputs, so it did not cancel in the ratio.
The two ramp outputs now switch through nfet_01v8 devices gated by en, which pass the 0 to 0.4 V swing with the full supply as overdrive. The ith and ibias copies keep their PMOS switches, because their nodes are static. The next tt conversion read 37 against 37.25 (code error -0.25 LSB).

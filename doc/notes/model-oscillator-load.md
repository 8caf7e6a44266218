# Model oscillator without the core's output nodes

The first model read its oscillator from a deck that fed khot_timing and khot_comp from ideal current sources at the core's DC currents. At tt and 27 degC it predicted a code of 37 at every clock phase for the 32-period window, and the whole-circuit conversion gave 36: the agreement was +1.0 LSB, at the edge of the specification's ±1 LSB (agreement bench, schematic comparator and timing block, extracted core).

## Cause

The core's mirror outputs reach the ramp through NMOS switches that conduct the whole ramp swing, so the mirror drains follow the ramp and their capacitance adds to the timing capacitor. The PTAT output has six 8/8 um units against five on the CTAT output, with more wiring in the drawn core, so the PTAT ramp carries more capacitance. With the real core the periods at tt were 5.23 and 4.54 us against 4.89 and 4.20 us from ideal sources, and the period ratio was 1.151 against an IPTAT/ICTAT of 1.164, 1.1% lower. Ideal sources have no such capacitance.

## Fix

The model's oscillator deck holds khot_core and khot_startup driving khot_timing and khot_comp, as the whole circuit does, and the model keeps the ramp time of each phase scaled by the DC current ratio of the core. The agreement at tt became +0.21 LSB (model 36.21 as the mean over clock phases, transistors 36).

The deck first took the dead time from the ramp crossing vth, which failed at ff_hot and 0 degC: there the feed-forward lead of the comparator trips it before the ramp reaches vth. The dead time is now the reset interval from the comparator's rising edge to the fall of rst, and the ramp peak above vth is printed as the trip offset of each phase.

# Oscillator ratio bow

The oscillator's ratio factor F(T), the period ratio of the two phases over the core's DC current ratio, bowed away from the line through its 10 and 60 degC values by 0.675%, 0.693% and 0.316% at tt, ss_cold and ff_hot (bow bench, every block extracted, real core). The two-point trim removes only a line, and at W = 256 one percent of ratio is about 1.5 degC, so the bow was most of the two-point error. The bow bench's row allows 0.2% at every corner.

## Cause

With ideal current sources at the core's DC currents in place of the core, the drawn comparator's schematic gave 0.738% at tt, and a behavioural comparator that trips at the threshold gave 0.088% (comparator and timing block fed by the currents of the core sweep at each temperature, reltol 1e-4 and a 2 ns step). The bow was the comparator's, not the core's output impedance along the ramp.

The 2 pF feed-forward capacitor carried C x slope, about as much current as the first stage's tail, into the mirror diode. That diode conducts only near the top of the ramp, so the lead grew with the logarithm of the slope and not in proportion to it. The slopes of the two phases cross over temperature, and a lead or lag that is not affine in the slope does not cancel in the ratio and bends it.

A lag that is a fixed time is not harmless either. It adds td (1/Tctat - 1/Tptat) to the ratio, and because the PTAT period falls faster than linearly with temperature this term is curved. At tt, removing the feed-forward capacitor left the comparator 150 to 200 ns late and the ratio bowed by 0.148%, and a lead resistor that overshot by a similar time bowed it by 0.169% the other way.

## Fix

- The feed-forward capacitor is removed. Alone, with ramps of 0.02 to 0.15 mV/ns from 0 V, the comparator's trip voltage past the threshold departs from a line in the slope by at most 0.19 mV between 0.03 and 0.12 mV/ns (schematic) and 0.37 mV (extracted), against about 1.5 mV for the comparator with the capacitor at tt.
- The timing capacitor is split into two 15 x 15 um halves. The ramp half stays on the comparator's input, and the other half charges through a 1.2 Mohm lead resistor (four 299 kohm units of res_high_po). The ramp then runs I x R ahead of the stored charge, which makes the comparator trip a fixed time early, about 200 ns. That is linear in the current and cancels the comparator's delay and the reset as one fixed time.
- Both halves have their own cmp, rst and run switches. A reset through the resistor would take about 150 ns, and the comparator's input must keep a capacitance of its own (reset-runt-lead-resistor.md).

The lead resistor was sized on the extracted comparator. The dead time from the ramp crossing the threshold to the end of the reset is now 285 to 325 ns, which the khot_timing dead-time rows measure as 6.1 to 11.2% of the periods (osc bench, extracted). These rows do not see the lead, which takes the same time out of every period. The ramp now peaks 12 to 30 mV above VH (bow bench, extracted), where it peaked within 9 mV of it before.

The osc bench's ratio error, with its fixed stand-in currents, is -0.07%, +0.27% and +2.51% at tt, ss_cold and ff_hot (+0.84% at ff_hot before). The same comparator and timing block fed by ideal currents at the core's DC values at ff_hot and 70 degC also read +2.5%, against +1.0% for the blocks before the change. With the real core and monitor the ratio factor there moved only from 0.9989 to 0.9968 (bow bench, extracted).

| Corner | Code error | Conversion time | Analog power |
|---|---|---|---|
| tt | -1.25 LSB (-1.28 before) | 0.31 ms | 1.56 uW (1.56 before) |
| ss_cold | -1.22 LSB (-0.18 before) | 0.23 ms | 1.61 uW |
| ff_hot | -0.40 LSB (-0.48 before) | 0.40 ms (0.44 before) | 2.02 uW |

The table gives the whole-circuit conversions (convert bench, every analog block extracted, truncation included). The code is an integer, so a small change of the ratio can move the error by a whole LSB. The comparator's offset is 4.7 to 4.8 mV sigma over 30 samples and its nominal trip is -0.1, -1.0 and +1.0 mV at tt, ss_cold and ff_hot, with 8.9 to 9.4 mV of hysteresis (comp_offset, extracted).

## Attempts

Figures are the bow over 0, 10, 20, 35, 50, 60 and 70 degC. Unless marked as the bow bench, they come from the comparator and timing block fed by ideal currents at the core's DC values (ideal-source deck, 10 ns step).

| Attempt | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Feed-forward cap 32 um, drawn | 0.675% | 0.693% | 0.316% | bow bench, extracted |
| Feed-forward cap 32 um | 0.738% | 0.728% | 0.372% | ideal-source deck, schematic |
| Feed-forward cap 8, 12, 16, 22 um | 0.085, 0.108, 0.033, 0.165% | 0.071% (16 um) | 0.060% (16 um) | ideal-source deck, schematic |
| No feed-forward cap | 0.148% | | | ideal-source deck, schematic |
| No cap, 117 kohm lead with the whole timing cap behind it | 0.048% | 0.048% | 2.84% | ideal-source deck, schematic |
| No cap, 15 um halves, lead 0.3, 0.45, 0.6, 0.9 Mohm | 0.049% (0.45), 0.105% (0.6) | 0.062% (0.3), 0.104% (0.45) | 0.049, 0.106, 0.152, 0.315% | ideal-source deck, schematic |
| Extracted comparator, 15 um halves, lead 0.3 Mohm | 0.209% | | | ideal-source deck, extracted |
| Extracted comparator, lead 1.2 Mohm | 0.056% | | | ideal-source deck, reltol 1e-4 and 2 ns step |
| Extracted comparator, lead 1.8 Mohm | 0.258% | | | ideal-source deck |
| Drawn, lead 1.2 Mohm | 0.011% | 0.038% | 0.100% | bow bench, extracted |

The 16 um feed-forward capacitor looked good on the schematic, but only because its logarithmic lead and the comparator's slew-like lag cancelled. The comparator was still 70 to 195 ns late (dead time from 5 mV below the threshold), and that balance shifts with the drawn wiring, so it was not kept. The 2.84% at ff_hot came from one runt reset at 0 degC. With more tail current, a third pull-up unit on the second stage or stronger first-stage diodes, the comparator's departure from a line in the slope fell only from 0.33 to between 0.27 and 0.32 mV (comparator schematic with the extracted wiring capacitances added, tt), so none was kept.

With the 10 ns step and the default reltol of 1e-3, the ideal-source deck scattered the ratio factor by about 0.1% from one temperature to the next with the extracted comparator and the 1.2 Mohm lead (0.192% at tt against 0.056% with reltol 1e-4 and a 2 ns step). The bow bench runs the real-core deck with its 10 ns step and reltol 1e-4; at tt that reltol gave the same ratio factors as 1e-5 within 0.003% on the design before this change.

## Later change

The 15 um halves and the 1.2 Mohm lead made the ramp overshoot VH by 35 to 38 mV at ss_cold, and the project's row ramp_headroom missed. The halves are now 17.1 um a side and the lead is three units (0.9 Mohm), which keeps the lead time within 3%. The bow is then 0.013, 0.037 and 0.104% at tt, ss_cold and ff_hot (bow bench, extracted). The note on the ramp headroom after the lead resistor gives the runs.

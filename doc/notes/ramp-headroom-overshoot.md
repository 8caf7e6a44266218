# Ramp headroom after the lead resistor

The project's row ramp_headroom holds each output's mean current while the oscillator runs within 0.3% of the same die's DC current with its output at VH/2, over 30 mismatch samples at ss_cold. On the readout with the lead resistor (15 x 15 um capacitor halves, 1.2 Mohm lead) it missed in the run of .ci/run on a clean clone of commit 2fcdca8 (2026-12-23): 0.235 to 0.330% over the 30 samples, 6 of them above 0.3%, worst in the PTAT phase of sample 2. On the design before the lead resistor the same row read 0.041 to 0.241% (headroom bench, ss_cold, 30 samples, extracted).

## Cause

The outputs now work higher on the ramp. Without the feed-forward capacitor the comparator trips about 300 ns after the ramp crosses VH. In that time the ramp at ss_cold, the steepest corner, runs 35 to 38 mV past VH, where it ran within 9 mV of it before. The lead resistor adds half its lead voltage to the ramp's mean as well. On sample 2 the ramp's mean was 203 mV against VH/2 = 178 mV (headroom bench rerun by hand with the mean added, in the sign-off's ngspice mode). The output current falls with its voltage, by about 1.4% from VH/2 to VH + 60 mV (ramp_top_drop), so both phases lost current, PTAT more than CTAT.

The same run by hand gave these figures for the PTAT phase of sample 2:

| Variant | Worse phase's loss | Ramp's peak above VH (CTAT / PTAT) | CTAT period |
|---|---|---|---|
| as drawn: 15 um halves, 4-unit lead | 0.330% | 38 / 35 mV | 3.26 us |
| lead shorted (each unit 1 um long) | 0.273% | 39 / 36 mV | 3.33 us |
| 17.1 um halves, 4-unit lead | 0.267% | 34 / 31 mV | 3.85 us |
| 17.1 um halves, 3-unit lead | 0.251% | 34 / 31 mV | 3.89 us |
| 18.06 um halves, 3-unit lead | 0.229% | 32 / 30 mV | 4.19 us |

Without the sign-off's compatibility mode (`ngbehavior=hsa`), plain ngspice read the as-drawn case as 0.263% with a 16 mV overshoot. The comparator's delay differs between the two modes. Every figure here is in the sign-off's mode.

## Fix

The timing capacitor's halves grow from 15 to 17.1 um a side, 1.3 times the area. The ramp is then 1.2 times slower, because the wiring and the comparator's input do not grow with it, and both the overshoot in the comparator's delay and the lead voltage shrink with the slope. The lead resistor drops from four units to three (0.9 Mohm), so the lead time, the resistor times the stored half, stays within 3% of what it was.

The 18.06 um halves would gain another 0.02 points, but they would lengthen the 32-period conversion at ff_hot by 1.28 times, to about 0.56 ms at 3 sigma against the specification's 0.6 ms. The 17.1 um halves lengthen it by about 1.2 times.

Also changed: the headroom bench runs each phase for 52 us at 1.1 and 1.2 V and 44 us at 1.5 V, in place of 44 and 36 us, so that four periods of the longest phase still fit.

## Figures after the fix

All on the extracted design with the 17.1 um halves and the 3-unit lead:

- ramp_headroom at ss_cold: 0.165 to 0.255% over the 30 samples (`signoff sim signoff/khotsense.toml headroom --corner ss_cold --samples 30`).
- ramp_top_drop: 1.349 to 1.480% (same run).
- Bow: 0.013, 0.037 and 0.104% at tt, ss_cold and ff_hot (`signoff sim signoff/khotsense.toml bow`). It was 0.011, 0.038 and 0.100% with the 15 um halves.
- Macro periods at tt, ss_cold and ff_hot: CTAT 5.85, 4.32 and 7.73 us, PTAT 5.10, 5.13 and 3.80 us (`signoff run signoff/khot_analog.toml`, SIGNOFF PASS).
- Dead time: 6.5, 8.9 and 5.0% of the CTAT period and 7.5, 8.0 and 9.2% of the PTAT period (`signoff run signoff/khot_timing.toml`). It was 8.0, 11.0 and 6.1% and 9.3, 9.8 and 11.2%, and the rows stay missed.

# One-point trim with the monitor across process

The one-point trim reads b/a of the die from its monitor count, on a line fitted through the 15 process points of the monitor table, takes the scale from the reading at 30 degC and takes the typical curvature off. The model gives 2.87, 2.90 and 2.85 degC at tt, ss_cold and ff_hot (trim1_error_degc, 1,000 dies with process and mismatch, worst at 70 degC), against 7.72, 7.72 and 7.73 degC on the stored typical curve alone (model bench at 1.2 V, every block extracted, the table from `make characterise` on the drawn monitor). That meets the specification's 3.0 degC, narrowly, and misses the aim of 1.5 degC.

## Where the error comes from

Each term was removed in turn by replaying the same simulations (tt; ss_cold and ff_hot within 0.07 degC of these):

| Dies | trim1_error_degc |
|---|---|
| process and mismatch | 2.87 |
| process alone | 2.49 |
| mismatch alone, at the corner's own process point | 2.04 |
| process alone, along ss to ff only | 2.01 |
| process alone, along fs to sf only | 1.60 |
| process alone, along res and cap only | 1.58 |
| one die repeated (quantization and the nominal die's ripple) | 0.99 |

The larger part is the process residual of the line. Along ss to ff b/a changes by -5.2e-6 per count of the monitor, along fs to sf by -2.2e-6 and along res and cap low to high by -1.3e-5, while the fitted line has -2.9e-6. The count follows the lvt NMOS threshold of the CTAT sensor, but b/a also follows the PMOS corner (sf and fs move pfet_01v8_lvt by -149 and +155 mV) and the resistor corner, and one count cannot tell these apart. At 70 degC the line leaves the points between -2.7 degC (ff_rc_high) and +3.3 degC (ss_rc_low). The curvature also differs between corners: the ff and fs curves depart from their 10/60 lines by half as much as tt's (-0.52 and -0.39 against -1.22 degC at 35 degC), so even each die's own b/a with the tt curvature leaves 0.86 degC over the lot (smooth codes, no mismatch or quantization).

Mismatch adds through the monitor's own spread, 1.83 to 1.90% sigma of I_monitor/ICTAT over the 30 seeds, correlated at 0.67 to 0.69 with the ratio's gain through the shared ICTAT. Through the line's slope each percent of the count is about 0.25 degC at 70 degC.

## Attempts on the trim method

| Trim | tt | ss_cold | ff_hot |
|---|---|---|---|
| line of b/a over the 15 points, tt curvature (kept) | 2.87 | 2.90 | 2.85 |
| the same line refitted over a lot drawn as the model draws it | 2.83 | 2.87 | 2.79 |
| line, curvature interpolated on the monitor count | 3.29 | 3.33 | 3.28 |
| plane of b/a in the monitor count and the 30 degC code, tt curvature | 5.65 | 5.66 | 5.62 |
| the same plane, curvature on a plane too | 5.15 | 5.17 | 5.12 |

A quadratic in the count lowered the rms of b/a about the fit over the 15 points by 0.07%, and raised the process-alone figure from 2.38 to 2.45 degC in a smooth-code replay, so the line is kept. The lot-fitted line gains 0.03 to 0.06 degC but needs the model's process distribution inside the trim. The 30 degC code carries the ratio's 2.9% mismatch gain into b/a, which outweighs what it adds about process.

## What would reach the aim

Every figure above uses one monitor count. The residual lies in the PMOS and resistor directions, so a second reading that follows them (a monitor conversion through a PMOS threshold, for example) or a core whose b/a depends less on the PMOS corner would be needed. Neither has been designed or simulated.

# Ratio spread under mismatch

With the first cut's 8/8 um mirror units and 8/2 um beta multiplier units, IPTAT/ICTAT at 27 degC spread by 2.75% sigma/mean over 30 mismatch samples (core_temp, schematic, tt, seeds 1 to 30). Mismatch acts on the ratio almost as a pure gain, so the two-point trim absorbs it, but a one-point trim at 30 degC leaves about 3.4 to 3.8 degC at mean + 3 sigma, over the specification's stretch figure of 3 degC.

The kit's threshold mismatch is 10.9 mV um for pfet_01v8_lvt and 5.5 mV um for nfet_01v8_lvt. A hand estimate with those figures and the gm/ID of each group (about 19 per volt for the mirror units at tt) found these terms, each as sigma of the ratio:

| Devices | Term |
|---|---|
| IPTAT output mirror, 6 against the 4 diode units | 1.8% |
| ICTAT output mirror, 5 against the 4 diode units | 1.8% |
| beta multiplier, 2 against 24 units, as an offset on delta VGS of 66 mV | 1.5% |
| PTAT loop mirror, through the multiplier's log | 1.0% |
| CTAT sensor and loop mirror, through VGS of 0.27 V | 0.4% |
| res_high_po segments | 0.1% |

Their sum in quadrature is 3.1% against the 2.75% simulated. The mirrors and the multiplier's small side set the spread, and the resistors do not.

The mirror units are now 8/16 um and the beta multiplier units 8/4 um, which doubles each unit's area and costs no current. The first 30 samples gave 1.92% sigma/mean (core_temp, schematic, tt, seeds 1 to 30, with the first-cut start-up). Over 100 samples the spread is 2.06% on the schematic and 2.13% with the drawn core and start-up extracted, and the 30 seeds of the sign-off run give 2.45 to 2.54% on the extracted netlists (core_temp, tt). With 30 samples the estimate of sigma itself scatters by about 13%, so the design sits near 2.1% and misses the 2% aim. The project's row ratio_spread prints the figure as a stretch row, because the figure it serves, the one-point trim, is a stretch row of the specification.

A second hand estimate with the new sizes gives 1.1% for each output mirror, 1.1% for the beta multiplier, 0.6% for the PTAT loop mirror and 0.4% for the CTAT loop, 2.0% in all. Reaching 1.8% would take the beta multiplier to 4 against 48 units or the mirror units to 16/16 um. Either grows the drawn core well past 200 by 150 um, and the larger mirror gates slow the start-up, which already takes up to 184 us of the 200 us allowed at ss_cold with the start-up extracted. Neither was tried.

The price of the present sizes is headroom and curvature. The mirror VSG rises by about 40 mV, the start-up after the ramp at ss_cold takes 155.7 us instead of 129.0 us (schematic, before the start-up floors), and the fit residual grows from 0.51 to 0.75 degC at tt, 0.40 to 0.64 degC at ss_cold and 0.63 to 0.92 degC at ff_hot (core_temp, schematic). Each is inside its limit. The one-point trim error itself comes from the model, which is not built yet.

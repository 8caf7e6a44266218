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

The mirror units are now 8/16 um and the beta multiplier units 8/4 um, which doubles each unit's area and costs no current. The spread is 1.92% sigma/mean over the same 30 samples (core_temp, schematic, tt). The price is headroom and curvature. The mirror VSG rises by about 40 mV, the start-up after the ramp at ss_cold takes 155.7 us instead of 129.0 us, and the fit residual grows from 0.51 to 0.75 degC at tt, 0.40 to 0.64 degC at ss_cold and 0.63 to 0.92 degC at ff_hot (core_temp and startup, schematic). Each is inside its limit. A further doubling of the mirror area would bring the spread near 1.5% but pushes the array past 200 by 150 um, so it was not tried. The one-point trim error itself comes from the model, which is not built yet.

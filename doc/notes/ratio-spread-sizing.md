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

## Second attempt: 8/16 um mirror units

With 8/16 um mirror units and 8/4 um beta multiplier units, which double each unit's area at no cost in current, the spread was 2.06% over 100 samples on the schematic and 2.13% with the drawn core and start-up extracted (core_temp, tt, seeds 1 to 100). A second hand estimate with those sizes gave 1.1% for each output mirror, 1.1% for the beta multiplier, 0.6% for the PTAT loop mirror and 0.4% for the CTAT loop, 2.0% in all.

The larger mirror gates cost the start-up its margin. A starting loop pulls its mirror gate down only through the follower, the beta multiplier diode and the resistor, so the gate slews with the loop current itself, and with twice the gate area the PTAT gate took about 80 us to settle after the ramp. The start-up took up to 184.1 us of the 200 us allowed over the 30 samples at ss_cold, and 197.9 us at ss, 1.1 V, 0 degC with res and cap high and at ff, 1.1 V, 0 degC (startup, drawn core and start-up extracted). A kick device that pulled each mirror gate down while the chain was active brought every start-up near 102 us, but the DC sweeps of the core then found operating points with the kick partly on at several temperatures of most corners, so it was dropped.

## Third attempt: 8/4 um beta multiplier units alone

With the mirror units back at 8/8 um and the beta multiplier kept at 8/4 um, the spread was 3.3% over 100 samples (core_temp, tt, extracted). The larger NMOS gates at the multiplier's bias node made the PTAT loop overshoot by 18 to 22% after a current step at six of the ten crossings of the ranges (loops, extracted, the crossings run), against the specification's 20%, where 8/2 um units give no overshoot. It was dropped as well.

## Present sizes

The core is back at the first cut's sizes, 8/8 um mirror units and 8/2 um beta multiplier units. The spread is 3.0% sigma/mean over the 30 seeds of the sign-off run (core_temp, tt, drawn core and start-up extracted), which misses the 2% aim. The project's row ratio_spread prints it as a stretch row, because the figure it serves, the one-point trim, is a stretch row of the specification. The start-up takes 149 to 160 us over the 30 samples at ss_cold and at most 174 us at the crossings, and no loop overshoots (startup and loops, extracted).

Reaching 2% without the start-up and damping penalties would need a start-up that discharges the mirror gates directly without a second DC state, and more compensation on the PTAT loop's high-impedance node for a larger multiplier. Neither was built. The one-point trim error itself comes from the model, which is not built yet.

# Oscillator mismatch in the model

Each modelled die now draws the mismatch of khot_comp and khot_timing as well as that of the core. Before, every die ran the nominal oscillator, while the comparator's trip follows the ramp slope and bows the ratio factor (period ratio over the DC current ratio of the same core). A mismatch seed moves that bow as well as the trips.

## What a die draws

| Term | Source | Draw |
| --- | --- | --- |
| Core ratio gain, slope and monitor current | core.sp, 30 seeds (1 to 30) | multivariate normal fitted to the seeds, numpy seed 1 |
| Comparator and timing block | oscillator_sources.sp, 20 seeds (101 to 120) | one of the 20 seeds, picked uniformly with numpy seed 3 |
| Clock phases and jitter of every conversion | jitter from the noise decks | numpy seed 4, one set of draws for each group of conversions |
| Process point of the lot | monitor table | numpy seed 2, as before |

The deck benches/model/oscillator_sources.sp holds only the comparator, the timing block and the load inverter, fed by ideal current sources at the nominal core's DC currents of that temperature (IPTAT, ICTAT, the threshold current and the comparator bias). With a seed, every device of the deck takes mismatch, so it lands on these two blocks alone. The deck is run nominal and with each seed at the seven oscillator temperatures, and at 30 degC with the monitor current in the second phase.

The ideal sources lack the capacitance of the core's output nodes, so the real core's periods are 13 to 15% longer than theirs (tt), and they cannot stand in for the oscillator itself. They are used only for the ratio of each seed to the nominal. For each phase, a seed's ramp factor q and its dead time are divided by those of the nominal ideal-source run. A die then keeps the period of the nominal real-core oscillator, with its ramp part scaled by the seed's q ratio and by the core's current ratio, and its dead time scaled by the seed's dead-time ratio. The monitor conversion takes the seed's ratios from the 30 degC monitor run. That run gives its own ratios because the monitor current ramps the capacitor more slowly than IPTAT, and at tt its PTAT-phase q ratio differs from the IPTAT one by 0.36% rms over the seeds. The seeds are not centred on the nominal, so their mean departure (−0.17% at 50 degC, tt) counts as error.

Twenty seeds were chosen because a seed costs eight runs of the short deck, and the spread that they estimate has a sampling error of about 16% (one sigma, 1/sqrt(38)). At tt the ratio factor of the seeds spreads by 0.04% at 20 degC and up to 0.36% at 50 degC (one sigma). The dead time spreads by 7 to 12%. A seed whose two phases part from the nominal by more than 5% stops the model, because a departure that large points to a pulse lost to a long time step rather than to mismatch.

## Oscillator temperatures

The oscillator decks now run at 0, 10, 20, 35, 50, 60 and 70 degC instead of 0, 35 and 70 degC. A scan of the real-core deck in 5 degC steps (tt, extracted) was used to check this. Linear interpolation through the seven temperatures misses the ratio factor by at most 0.085%. Through 0, 35 and 70 degC it missed by 0.26%, and through 0, 10, 35, 60 and 70 degC by 0.18%. For four seeds of the ideal-source deck at the same steps, the seven temperatures miss by up to 0.24%, where a seed's departure peaks between two of them.

The ideal-source deck measures two periods of each phase after one skipped period, with a 1 us settle and three periods of the capacitance bound for each phase. The nominal deck at 35 degC was repeated with six settle times from 1.00 to 1.05 us to find the numerical scatter of its ratio factor. It came to 0.034% rms over two periods and 0.015% over four, against the seeds' spread of up to 0.36%.

The model's nominal curve changes with the temperatures, so curve_table_pct reads −0.10% at tt against the committed process curves, which were made with three temperatures. tables/typical_curve.csv and tables/process_curves.csv must be rebuilt (make typical-curve, make characterise) with the model as it is now.

## Term shares

Beside trim2_error_degc, the model prints the two-point error with one term at a time held at its nominal value. The dies, the oscillator picks and the conversion draws stay the same, so each difference belongs to that term alone.

| Figure | Held at nominal |
| --- | --- |
| trim2_error_no_core_degc | core ratio gain and slope |
| trim2_error_no_oscillator_degc | the seed's q and dead-time ratios |
| trim2_error_no_jitter_degc | jitter |
| trim2_error_no_quantization_degc | counting, replaced by the smooth code of the same jittered periods |
| trim2_nominal_die_degc | every term (the largest error of the nominal die's smooth codes through its own two-point trim) |
| oscillator_ratio_spread_pct | one sigma of the seeds' period ratio at 27 degC, against the nominal |
| oscillator_bow_spread_pct | one sigma of the seeds' ratio departure at 35 degC from the line through 10 and 60 degC |

Holding the core at nominal changes the figure little. The two-point trim takes out the core's gain and slope, and the core's spread also spreads the dies over the fine positions that average out the code ripple of one exact ratio.

## Results at tt

Both runs used `signoff sim signoff/khotsense.toml model --corner tt --samples 0` on the same extracted netlists (model at 1.2 V, 1,000 dies).

| Figure | Before | Now |
| --- | --- | --- |
| trim2_error_degc | 1.68 | 2.41 |
| trim2_error_no_core_degc | | 2.36 |
| trim2_error_no_oscillator_degc | | 1.60 |
| trim2_error_no_jitter_degc | | 2.40 |
| trim2_error_no_quantization_degc | | 2.31 |
| trim2_nominal_die_degc | | 1.15 |
| trim2_curvature_error_degc | 0.76 | 1.24 |
| trim1_error_degc | 2.87 | 3.09 |
| oscillator_ratio_spread_pct | | 0.18 |
| oscillator_bow_spread_pct | | 0.30 |

The worst two-point error still falls at 35 degC. The comparator and timing mismatch is now the largest random term, and trim1_error_degc misses its 3.0 degC stretch row at tt. The earlier 1.68 degC came from three oscillator temperatures and one random stream that every conversion shared. Both have changed, so it does not match trim2_error_no_oscillator_degc exactly. The ss_cold and ff_hot corners were not run.

## Run time

| Run (tt) | Wall | CPU |
| --- | --- | --- |
| Before, one ngspice at a time | 4 min 13 s | 3 min 32 s |
| Now, three ngspice at a time | 4 min 0 s | 11 min 8 s |

Both runs shared the machine with other work. Each corner now runs 209 decks: the nominal core, 30 core seeds, eight real-core oscillator runs, 168 ideal-source runs and the two noise decks. At most three ngspice processes run at once within one corner's model (PROCESSES in khotsense/model.py).

# Two-point error against the aim of 1.0 degC

The project aims at a two-point error of at most 1.0 degC at 3 sigma at every corner, with the comparator and timing block varied between dies, and 0.6 degC beyond that. The specification's row allows 3.0 degC and is met. The aim is not reached. With the lead resistor and 15 um capacitor halves the figures were 1.56, 1.34 and 1.33 degC at tt, ss_cold and ff_hot (model bench, 1,000 dies at 1.2 V, every analog block extracted, `signoff sim signoff/khotsense.toml model -j 3 --samples 0`, 2026-12-23). The best, on the present design with 17.1 um halves, are 1.13, 1.22 and 1.15 degC (the last section). The aim is no row of the sign-off, so it is not on the pending list; the model prints the figure in every run.

## What the error is made of

| Figure (degC, 3 sigma) | tt | ss_cold | ff_hot |
|---|---|---|---|
| two-point error | 1.56 | 1.34 | 1.33 |
| core held at nominal | 1.60 | 1.39 | 1.53 |
| oscillator held at nominal | 1.22 | 1.10 | 1.05 |
| jitter held at nominal | 1.55 | 1.34 | 1.33 |
| quantization held at nominal (smooth code) | 1.39 | 1.08 | 1.20 |
| nominal die, smooth code | 0.73 | 0.44 | 0.67 |

The nominal die alone errs 0.44 to 0.73 degC. That is the sensing core's own residual (0.40 to 0.63 degC) and what is left of the oscillator's bow (0.01 to 0.10%). The truncation of each conversion is uniform over one LSB, about 0.5 degC at W = 256, and its 3 sigma of about 0.4 degC adds to that on every reading. The comparator and timing block's mismatch adds 0.3 to 0.35 degC. Holding the core's mismatch at nominal does not lower the figure, because the two-point trim takes out its gain and slope.

## Attempts

1. The readout without curvature (the note on the oscillator's ratio bow). With the oscillator varied, the two-point error at tt fell from 2.41 degC (model bench at tt on the comparator with the feed-forward capacitor) to 1.56 degC.
2. Each trim reading as the mean of four conversions, which halves the quantization of the two trim points. A model run on the same simulations with that trim gave 1.48, 1.29 and 1.26 degC. It was not adopted, because it quadruples the trim time for less than 0.1 degC.
3. The typical curvature of the monitor table taken off each reading (the project's row trim2_curvature). It gives 0.83, 1.24 and 1.00 degC: the stored curvature is the tt curve's, and at ss_cold and ff_hot the die's own curvature departs from it by about as much as it removes.

Reaching 1.0 degC needs a core with a smaller residual of its own, or a longer window for the readings.

## After the larger timing capacitor

The timing capacitor's halves grew from 15 to 17.1 um for the headroom row (the note on the ramp headroom after the lead resistor). The model bench of the run of .ci/run on a clean clone of commit 00b36a0 (2026-12-23) then gave:

| Figure (degC, 3 sigma) | tt | ss_cold | ff_hot |
|---|---|---|---|
| two-point error | 1.13 | 1.22 | 1.15 |
| core held at nominal | 1.10 | 1.35 | 1.22 |
| oscillator held at nominal | 1.06 | 1.19 | 1.05 |
| jitter held at nominal | 1.11 | 1.22 | 1.15 |
| quantization held at nominal (smooth code) | 0.92 | 0.80 | 1.02 |
| nominal die, smooth code | 0.62 | 0.51 | 0.71 |

The figures fell by 0.1 to 0.4 degC against the 15 um halves. No run has split why; one likely reason is that the comparator's delay, a fixed time, is a smaller share of the longer periods, so its mismatch between dies moves the ratio less. This change was made for the headroom row and is not counted as an attempt at the aim. The aim of 1.0 degC is still missed at every corner, and these are the best figures.

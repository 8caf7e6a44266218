# One-point trim on the corner's own curve

The model's one-point trim at 30 degC scaled the nominal curve of the very corner that it was judged at, and printed 1.82, 1.80 and 1.97 degC at tt, ss_cold and ff_hot (model bench, drawn core and start-up extracted). A production test stores one curve for every die and never knows the corner of the die in front of it, so the figure was optimistic. The nominal curves of the three corners differ mainly in b/a (about -0.00188, -0.00201 and -0.00214), the mark of the lvt threshold's process shift. The one factor of a one-point trim absorbs a gain, which is what mismatch mostly is, but not a change of b/a.

The model now reads one stored typical curve, tables/typical_curve.csv, at every corner and takes a and b of the one-point trim from a fit through it. The table is the mean code of the nominal die at tt over 0 to 70 degC with the 256-period window, written by the model's curve bench at tt. `make typical-curve` remakes the committed table, and `make curve` builds the same file under build/curve before the sign-off run, whose rebuilt check holds the committed table to it. The model stops if the table is missing, garbled or does not cover 0 to 70 degC.

With the stored curve the stretch row on the one-point trim prints its true figure. The nominal die alone errs 0.83, 3.44 and 6.53 degC at tt, ss_cold and ff_hot, and the error over 1,000 dies is 1.67, 4.25 and 7.39 degC, worst at 70 degC at each corner (model bench at 1.2 V, core and start-up extracted, comparator and timing block from their schematics). The former figure, with each corner's own nominal curve, is still printed as trim1_own_curve_error_degc (1.67, 1.55 and 1.79 degC in the same runs). At tt the two agree exactly, which shows that the model's nominal curve and the stored one are the same. The process monitor that later work adds would tell the trim which stored curve to use.

# Ripple of the mean code in the process table

The first `make characterise` (2026-12-22, monitor from its schematic) stored each process point's curve and monitor count as the nominal die's code averaged over clock phases, as the typical curve of the one-point trim is. With the 256-period window and a CTAT period of about 4.4 clocks, M takes two neighbouring values, and wherever no multiple of the PTAT period lies between them the mean over phases stays on a whole code. The tt curve read 231.456, 233, 235, 237 and 238.775 at 0 to 4 degC, seven of the 15 monitor counts were whole numbers (218, 262, 267, 271, 287, 197 and 195), and the curvature taken from the tt curve jumped from degree to degree (0.52, 0.34, 0.40, 0.44 and 0.36 degC at 0 to 4 degC).

The ripple belongs to one die's exact ratio. A die with another gain or process point has a ripple of its own, so a correction built on the nominal die's ripple adds up to half an LSB of error to every other die.

The characterisation now stores the smooth code, (W Tctat/Tclk + 1/2) / (Tptat/Tclk) - 1/2, which is the mean over clock phases and over the die's fine position against the clock, and the model builds each die of the lot on the same quantity before its conversions draw their own phases. From the same simulations the tt curvature runs smoothly from 0.67 degC at 0 degC through -1.28 degC at 35 degC to 0.77 degC at 70 degC, and no monitor count sits on a whole number. The model's tests check that the mean code over phases, averaged over a spread of CTAT periods, equals the smooth code within 0.01 LSB.

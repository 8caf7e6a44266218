# Monitor fault masked by an odd chain's end line

The planted fault of the monitor first dropped one of the 44 resistor segments. In the clean-clone CI run of 2026-12-22 it moved the model's monitor count by only +0.27 to +0.57% (monitor_table_pct at the three corners), inside the row's 1%, so the fault was not caught, although the cell's DC current into steered rose by 2.3% (a DC operating point of the two extracted cells, 1.2 V, steered held at 0.18 V).

The cause is the layout of an odd chain. resistor_block ends a chain of odd length at the top of the array and brings its end line down over the nearer end dummy, which added about 23 fF of wiring to the bottom end of the chain (73.5 against 50.1 fF in the extracted cell). With the monitor switch on, that node rides on the ramp in the monitor phase, so the longer period from the larger capacitance cancelled most of the shorter one from the smaller resistance (the model's monitor deck at tt: 4.680 against 4.700 us, while the schematic cells gave 4.556 against 4.661 us).

The fault now drops two segments, so the chain keeps an even length and its drawn ends: the model's count moves by +4.7% and the row fails at every corner (the faults check of the clean-clone CI run of 2026-12-22 on commit 0914699). The product chain has 44 segments and is not affected; a monitor chain of odd length would need its end line drawn away from the array.

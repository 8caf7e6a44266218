# Power-down leakage of short PMOS devices

In power-down the comparator and timing block drew 40 nA at ff_hot (osc bench, schematic), four times the 10 nA allowed for the whole IP. Two paths were found. An lvt PMOS at zero VSG leaks about 1.8 nA/um at ff_hot with L = 1 um, so the comparator's PMOS bias devices now sit behind a regular-Vt header. The header and the logic PMOS were 0.15 um long, and a regular pfet_01v8 of that length leaks 12 nA/um at 1.5 V and 70 degC through DIBL, against 2 pA/um at 0.25 um. Every regular PMOS in the comparator and the timing block is now 0.25 um long, and the osc bench reads 48 pA at ff_hot.

# Power-down current read too early

The startup bench read 12.0 nA of power-down current at ff_hot against the 10 nA budget (startup, schematic, ff_hot), while a DC run of the four blocks with enable held low drew 2.2 nA in all (an operating-point deck with one supply per block, ff_hot).
The bench held enable low for only 30 us and averaged its last 6 us. The PMOS mirror gates carry 7 to 9 pF and are pulled to the rail by small power-down devices, whose current falls off as the last tens of millivolts settle, so the average still held that charging current.
Enable is now held low for 100 us, and the same bench reads 1.8 nA at ff_hot. The figure is still a transient reading, so it stays on the high side of the true leakage.

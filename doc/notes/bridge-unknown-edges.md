# Extra edges from the logic bridge

With the reset one-shot in place, the conversion at tt and ff_hot never raised done within the run, and ss_cold read 30 against 27.2 (convert, schematic, all three corners). The oscillator itself ran cleanly, one 143 ns pulse per period, yet the CTAT phase lasted 36 periods instead of 33.
The adc_bridge into the d_cosim logic had separate low and high thresholds, and a level between them is passed to Icarus as an unknown. Verilog counts both 0 to x and x to 1 as rising edges, so an osc pulse could toggle the osc flip-flop twice and vanish before the synchroniser (a d_cosim edge counter fed by a 5.62 us pulse train counted 63 edges for 36 pulses). The clock input could be double-clocked the same way.
The bridge now has one threshold at half the supply, and the same counter counts 36 of 36. The earlier conversions passed only because the two events of each edge had merged into one time point.

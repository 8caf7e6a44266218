# Loop ringing

Without compensation the current steps of the loops deck rang with 17 to 20% overshoot at all three corners, close to the 20% row (schematic, loops deck in the run folder).
The loops have a pole at the high-impedance drive node and another at the mirror gate net, whose 7 to 9 pF of gate area leave the two poles near each other.
A 0.5 pF cap_mim_m3_1 from each drive node to vss makes that node dominant. A 0.2 pF capacitor left 4% and 0.5 pF removed the overshoot, at the cost of about 10 us of start-up at ss_cold (loops and startup, schematic).

# Beta multiplier supply shift

The first PTAT loop was the two-branch beta multiplier with the degenerated device on the PMOS diode. Its loop current rose 4.8% from 1.1 to 1.5 V at tt, and the ratio shift came to 5.5 degC against the 3.0 degC row (schematic, supply sweep in the run folder, tt).
The cause is the drain voltage of the degenerated nfet_01v8_lvt, which follows the supply less one VSG. In weak inversion these devices keep gds/id near 0.2/V even at L = 16 um (the gm/ID tables), so the delta VGS moved by about 3 mV. A longer L (8 um) and a 24:1 ratio only brought it to 4.1 degC.
A third branch that holds the narrow device's drain at a gate level and leaves the PMOS diode to the mirror balanced the currents but left the ictat copies, referenced to their diode, rising 2.3% against iptat (3.0 degC).
The fix makes the wide device the NMOS diode, fed from the PMOS diode through a follower driven by the narrow device's drain. Both NMOS drains now sit at gate levels, the diode carries the loop current as in the CTAT loop, and the shift is 0.9 degC at tt (core_supply, schematic).

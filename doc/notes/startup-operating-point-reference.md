# Operating point taken with the start-up disabled

To judge each loop against its operating point, the startup bench first disabled the start-up alone for the last 60 us and took that state as the reference. At fs, 1.2 V, 27 degC the PTAT loop then read 2.9% under its value with the start-up released (startup, run at the crossings with 8/16 um mirror units, a sizing since dropped), so every settle and restart window counted as never settled.
With the start-up disabled its reset pulls the sense nodes low, the pass switch and the release switch turn on, and the injection device conducts backwards from the drive node through the chain to vss. That path is absent in normal operation, so the reference itself was wrong, most of all with fast PMOS. Switching the start-up's supply off instead was worse (tens of nA through the same devices and their wells).
The start-up reaches a loop only through its injection devices, which are fed from the start-up supply. The bench therefore counts a loop as settled only once both loop currents hold within 2% of their final values and the start-up current has fallen under 1% of the PTAT loop. A start-up that never releases keeps its current up, and the window is reported whole (260 us after the ramp and 220 us after enable), beyond the 200 us allowed. With the PTAT hold drawn 8 um wide the start-up current stays at 76 to 1000% of IPTAT, so both settle figures and every release row fail.

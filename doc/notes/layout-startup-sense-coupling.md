# Sense node coupling in the drawn start-up

The first extracted start-up slowed the start-up after the supply ramp at ss_cold from 157.9 to 199.3 us. In the startup row, 13 of the 30 mismatch samples exceeded 200 us, and the worst reached 207.1 us. These runs used `signoff sim signoff/khotsense.toml startup --corner ss_cold` with the extracted core and the startup bench as it was before the floor devices. The 157.9 us came from the schematic start-up with its 5 fF wire loads.

The sense nodes (ptat_sense, ctat_sense) float during the ramp, because the reset is off and the hold is gated by the run signal. Their voltage is set by the ratio of their load to vss and their coupling to nets that rise with the supply. The drawn cell put about 18 fF on ptat_sense, 14 fF of it to other nets than vss, mostly en_b, ptat_run, chain_top, vdd and the hold node. At the end of the ramp ptat_sense sat at 0.23 V instead of 0.09 V, and the pass devices injected about 43 nA instead of 70 nA, so the loops came up later. Deleting only the capacitors on ptat_sense from the extracted netlist brought the settle time back to 164 us.

Most of this coupling was in the channel, where the met4 risers of the nfet row crossed the sense buses, and in the long buses of the spread-out sense devices. The layout was changed as follows:

- Each loop's sense devices are placed next to each other in both rows, so the sense bus is about 8 um long instead of 17 um.
- In the upper band the drain of each pfet is put on the strip nearer the channel, which keeps the sense device's drain line short.
- Short devices in a row are aligned with the side where their lines leave the row.
- Both sense buses share one met2 track at the bottom of the channel, under a met3 plate on vss, so the risers of other nets cross the plate and not the bus.

Most of the remaining coupling is the sense gate wiring over the vdd well of the pfets, about 1.3 fF per node. It can't be avoided while pfet gates hang on the sense node.

The figures below use the current schematic (with the floor devices) and the current startup bench, ss_cold, 30 mismatch samples. The limit is 200 us.

| Start-up netlist | Settle, nominal (us) | Settle, worst sample (us) |
|---|---|---|
| schematic | 163.7 | 167.6 |
| drawn, extracted | 178.5 | 184.1 |

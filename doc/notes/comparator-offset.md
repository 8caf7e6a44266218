# Comparator input offset

The comparator's rising trip spread by 22.1 mV sigma about the threshold over 30 mismatch samples at ss_cold, and by 21.8 mV at tt and ff_hot (comp_offset, schematic). The offset cancels in the code but moves the threshold that the ramp must reach, so it lengthens or shortens the CTAT period by Vos/VH. VH is near 0.2 V at ff_hot, where a +3 sigma die stretched a 32-period conversion by about a third, past the specification's 0.6 ms.

The kit's threshold mismatch is 10.9 mV um for pfet_01v8_lvt and 5.5 mV um for nfet_01v8_lvt, for one device. The 2/0.5 um input pair alone gave 15 mV sigma of threshold difference and the 1/0.5 um mirror load 11 mV, and in weak inversion the load counts at nearly full weight.

The pair is now two 10/1 um units a side and the load two 2/2.5 um units a side, each side's units on a diagonal between dummies. That gives 3.4 and 2.4 mV of threshold difference. A regular-threshold pair would need a third of the area, but it needs about 0.9 V of source-gate voltage, which the 0.45 V input at 1.1 V cannot give. A longer lvt pair raises the source-gate voltage at ss_cold (1.02 V for 10/2 um against 0.95 V for 20/1 um at 160 nA), and a shorter one leaves the pair without drain headroom at ff_hot, where the input sits at 0.2 V.

The offset is now 5.2, 5.3 and 5.1 mV sigma at tt, ss_cold and ff_hot over the same 30 seeds, on the extracted layout (the offset row of signoff/khot_comp.toml, which holds it to 6 mV at every corner).

The larger pair put about four times the drain charge on the first-stage output, and that needed its own fix (comparator-pair-lag.md).

# Phase-dependent ramp release

With the real core driving the oscillator, the CTAT to PTAT period ratio came out at 1.0675 against a DC current ratio of 1.1641, an 8% error (oscillator periods with the real core, tt, trapezoidal integration with a 50 ns maximum step). The ramp slopes between 0.1 and 0.2 V matched the DC ratio within 0.15%, so the currents were right. In one phase the comparator pulse lasted only about 7 ns, the ramp was released at about -22 mV and then stepped to +41 mV within one time step as cmp fell. In the other phase it restarted cleanly.

The reset lasted exactly as long as the comparator's own recovery, so the ramp was released while the comparator and the reset switch gate were still moving. Every edge then fell within one or two time steps, and the trapezoidal rule rang on the small internal nodes. The stretcher node and the new one-shot node were driven to -0.5 V, and the kick into the ramp depended on where the steps happened to fall. The same deck run with Gear integration gives 1.1612 (-0.25%) for the unchanged circuit, so most of the 8% was numerical. A circuit whose period depends on the integration method cannot be trusted at any corner, however.

The ramp is now held by a second reset switch driven from a one-shot. cmp empties a 50 fF node and holds it at ground, and a 300 kohm res_high_po refills it, so the ramp is released a fixed time after the comparator has fallen, with only the fixed edge of the one-shot at the ramp. The 4 um cmp switch still does the fast discharge. With the one-shot in place, trapezoidal and Gear integration give the same ratio at tt (-0.29%), and the osc pulse width is the same in both phases. The oscillator periods with the real core testbench now runs with Gear integration.

| corner | ratio_osc | ratio_ref | error (%) | dead time (ns) |
|---|---|---|---|---|
| tt | 1.1599 | 1.1641 | -0.36 | 110 to 116 |
| ss_cold | 0.8707 | 0.8511 | +2.30 | 203 to 216 |
| ff_hot | 2.0264 | 2.0421 | -0.77 | 94 to 132 |

The dead time is measured from the ramp crossing vth to the end of the reset. Most of it is comparator delay, which rose when wire loads were added to the comparator's internal nodes. Part of that delay falls with the ramp slope and acts as a small offset in VH. The circuit without the one-shot gives +2.03% at ss_cold with Gear integration, so that error comes from the comparator and not from the reset. Its delay there is 120 to 190 ns and is longer in the slower phase. The ss_cold error is not explained by the slopes, which match the DC ratio within 0.2%, and the ff_hot error and the dead time are still above the 0.5% and 60 ns aimed for in this block.

The table was made with the 31 by 31 um capacitor. It was then reduced to 28 by 28 um to bring the ff_hot conversion within 0.6 ms, and the same bench at ff_hot gave -0.83% with a 121 ns dead time. In the whole conversion these errors stay within 0.4 LSB of the DC reference at every corner (convert, schematic).

The one-shot now refills q through 200 kohm into a 2 by 2 um cap, so the ramp is held for about 3 ns after cmp falls, and the dead time is 14 to 37 ns at every corner (oscillator-dead-time.md).

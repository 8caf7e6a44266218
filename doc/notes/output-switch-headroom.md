# Output switches starving the top of the ramp

A DC sweep of the extracted core's output currents against their drain voltage at ss_cold (1.1 V, 0 degC, VH = 0.360 V, both outputs at the same voltage) showed the CTAT current 1.8% under its value at VH/2 at VH + 40 mV and 35% under it at VH + 60 mV, and the PTAT current 1.5% and 23% under it. Of the 1.8%, about 1.2% is the mirrors' ordinary output conductance, and the rest is the start of a cliff. Above about 0.42 V both outputs fell together, about e-fold every 32 mV. A die whose comparator offset puts the trip past VH + 45 mV loses current in the last part of every ramp, more in the larger phase, so its ratio reads high and no function row sees it, because those rows compare the code with the same phase's averaged current.

The cliff belongs to the core's 1/0.5 um nfet_01v8 output switches (xmsiptat, xmsictat). Their gates sit at enable and their sources at the ramp, so at 1.1 V and 0 degC, with the body effect and the narrow-width threshold of a 1 um device, they run out of overdrive once the ramp passes about 0.40 V. The mirror drain then rises until the PMOS mirror leaves saturation.

The two switches are now 6/0.5 um. The same sweep keeps both currents on the output-conductance line up to VH + 100 mV (CTAT 1.18%, 1.30% and 1.61% under its VH/2 value at VH + 40, 60 and 100 mV, PTAT 1.27%, 1.39% and 1.70%), and the cliff starts near VH + 120 mV. Devices of 4/0.5 um moved the cliff to about VH + 110 mV, and 4/0.15 um to VH + 90 mV with a softer knee. The wider switch adds about 25 fF of gate capacitance to the ramp in each phase, equal in both, so the ratio keeps it and the period grows by under 2%. Its drain junction adds a few femtofarads to the mirror node, beside the 70 to 85 fF of wiring already there. The off switch sits in series with a mirror whose gate is pulled to the supply, so the power-down current hardly moves (2.90 nA at ff_hot in the startup bench with the wider switches).

The headroom bench checks the result while the oscillator runs. It holds the whole analog circuit, averages each phase's output current over three whole periods, and compares it with the same die's DC current with both outputs held at VH/2. It also prints the DC drop at VH + 60 mV. Over 30 mismatch samples at ss_cold the worse phase read at most 0.115% from its DC current, and the drop at VH + 60 mV was at most 1.44%, against 36% on the nominal die with the former switches (headroom bench, extracted core and start-up). The mean current at a healthy trip lies a little under the DC value because the ramp restarts from the reset kick, so its mean voltage sits about 25 mV above VH/2.

The bench needed reltol = 1e-4. At the default the mean current of the same die moved between -0.19% and -0.53% with the maximum time step (1, 3 and 10 ns), while at 1e-4 and 1e-5 it agreed within 0.04%.

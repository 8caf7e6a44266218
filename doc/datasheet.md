# khotsense temperature sensor

khotsense is an all-MOS temperature sensor for SKY130, built for a wireless sensor node that runs from an RF energy harvester and a small rechargeable cell. It works from one supply of 1.1 to 1.5 V over 0 to 70 degC, draws under 3 uW on its analog supply while it converts, not counting the control, and reads the die temperature as a count N = W x IPTAT/ICTAT, where W is a window of 32 or 256 oscillator periods. After a two-point trim at 10 and 60 degC the temperature follows from 1/N = a/T + b, with T in kelvin. A process monitor, read through the same oscillator and counters, lets a one-point trim at 30 degC take the part's curve from a stored table.

## Design

Two self-biased loops in weak inversion make the currents. A beta multiplier of nfet_01v8_lvt units (2 against 24 units) sets a PTAT delta VGS across a res_high_po resistor, and a second loop forces the VGS of an nfet_01v8_lvt diode across a resistor of the same type, which gives the CTAT current. Long-channel pfet_01v8_lvt mirrors copy both currents out, with no cascode, because 1.1 V at the slow corner and 0 degC leaves no room for one. A diode-chain start-up serves both loops and releases each once it conducts.

One relaxation oscillator turns each current into a period. The selected current charges a cap_mim_m3_1 timing capacitor, and a two-stage comparator with hysteresis resets it when the ramp reaches a threshold made by a CTAT copy across res_high_po. The CTAT period is therefore C R_th times a mirror ratio and follows the passives alone. The control (khot_ctrl, SystemVerilog) first counts clocks M over W CTAT periods and then counts PTAT periods over the same M clocks. The clock period, the capacitor, the comparator threshold and the resistor sheet value appear in both periods and cancel to first order. The oscillator's dead time (the comparator's delay past the threshold and the reset) adds to both periods and does not cancel, and the model carries it. The timing capacitor is drawn in two halves: the comparator watches one, and the other charges through a 0.9 Mohm lead resistor, so the ramp runs I x R ahead of the stored charge and the comparator trips about 200 ns early. That lead is a fixed time in every period, and it cancels most of the comparator's delay, which is nearly linear in the ramp slope. The oscillator's ratio factor, its period ratio over the core's DC current ratio, then departs from a line in temperature by at most 0.11%, which the two-point trim cannot remove (see the oscillator figures below).

The process monitor (khot_monitor) sits in both current paths between the core and the timing block. In a normal conversion two identical 6/0.5 um pass switches carry IPTAT and ICTAT through it, so both phases carry the same switch charge on the ramp. In the second phase of a monitor conversion both switches open and a chain of 44 res_high_po segments (about 12 Mohm) charges the ramp from the supply instead of IPTAT. The monitor count is then N_mon = W x Tctat / Tmonitor, about W x VDD x R_ctat / (R_monitor x VGS) at the CTAT sensor's operating point, because Tctat is C VH / ICTAT and the monitor period is close to R_monitor C VH / VDD. The capacitor, the threshold and the comparator's offset cancel to first order, the resistor sheet value cancels against the CTAT loop's resistor, and the supply is the tester's 1.2 V at the trim. What is left is the VGS of the lvt CTAT sensor, whose threshold sets b/a of the curve and moves with process.

| Block | Contents | View in the figures below |
|---|---|---|
| khot_core | PTAT beta multiplier, CTAT loop, output mirrors (6 PTAT and 5 CTAT units to the oscillator, 6 CTAT units for the threshold) with 6/0.5 um output switches, power-down | extracted layout, 192.9 x 146.9 um |
| khot_startup | diode-chain start-up, one injection and one release path for each loop | extracted layout, 56.1 x 36.0 um |
| khot_comp | two-stage continuous-time comparator, PMOS input pair of two 10/1 um units a side and NMOS load, both common-centroid with dummies, switched-sink hysteresis | extracted layout, 84.4 x 27.1 um |
| khot_timing | timing capacitor in two 17.1 x 17.1 um halves (about 1.2 pF drawn), one behind a 0.9 Mohm lead resistor, each with its own reset switches, reset one-shot, steering and dump switches drawn alike for both phases, 2.99 Mohm threshold resistor in one array with end dummies, osc pulse stretcher | extracted layout, 120.0 x 326.7 um |
| khot_monitor | two 6/0.5 um pass switches, one in each current path, and a 44-segment res_high_po chain from the supply with a switch at each end, in one array with end dummies | extracted layout, 41.6 x 316.9 um |
| khot_analog | the five analog blocks and eight kit inverters (sky130_fd_sc_hd__inv_1) at the logic interface in one drawn macro, with a LEF abstract that obstructs li1 to met5 | extracted layout, 615.4 x 377.6 um |
| khot_ctrl | conversion control | RTL in Icarus; routed on sky130_fd_sc_hd by the OpenROAD flow |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.5 V, one supply for the analog blocks and the logic |
| clk | in | 1 MHz clock |
| enable | in | High runs the sensor. Low powers down every analog block and resets the logic asynchronously; the reset is released on clk. It must be low while the supply ramps. |
| start | in | a rising edge, synchronised to clk, requests one conversion |
| window | in | 0 selects 32 periods, 1 selects 256; sampled when a conversion is accepted |
| monitor | in | 1 makes the conversion a monitor conversion; sampled with window |
| n[9:0] | out | result, loaded at the end of a conversion and held until the next one ends; 0 marks a timed-out or saturated conversion |
| done | out | low in reset and during the settle wait; rises when the sensor is ready, falls when a start is accepted, rises again when n is loaded |

## Analog macro

khot_analog (circuits/khot_analog.spice, drawn by layout/khot_analog.py) holds every analog block and the kit inverters that buffer the logic signals, so an integrator places one hard macro beside the routed control. `make layout` writes build/layout/khot_analog.gds and its LEF abstract build/layout/khot_analog.lef (CLASS BLOCK). Magic's `lef write` gives the pins and the macro's size, and layout/lef_obstruct.py then obstructs li1 and met1 to met5 over the whole macro, leaving only each pin's shape and its layer's spacing free, so that no router or power grid crosses the trunk nets or the timing capacitor. Every layer is covered over at least 99% of the macro, pins included (tests/test_lef.py reads the built LEF and holds each layer to 98% and every pin to the boundary). The blocks sit in one row, left to right: khot_startup, khot_core, khot_monitor, khot_timing, khot_comp and the eight inverters between tap cells. The core's two output currents reach the timing block through the monitor, on four straps drawn alike in pairs (iptat and ictat into the monitor, steered and ictat_steered out of it). Their ports reach met3 trunks above the row through met4 columns, and the macro's pins are met3 bars that enter at the left edge, near the top.

| Pin | Direction | Function |
|---|---|---|
| vdda | power | analog supply, 1.1 to 1.5 V |
| vddd | power | supply of the eight interface inverters, the logic's supply |
| vss | ground | common ground; the core's resistor returns join it inside |
| enable | in | from the logic; high runs the analog blocks |
| sel_in | in | from the control's sel: low selects the CTAT current, high the PTAT current |
| run_in | in | from the control's run: low holds the ramp in reset |
| mon_in | in | from the control's mon: high opens both pass switches of the monitor and charges the ramp from the monitor resistor in the second phase; it must be low while enable is low |
| osc_out | out | one pulse per oscillator period, to the control |

The macro is 615.4 x 377.6 um (232,366 um2). `signoff run signoff/khot_analog.toml` passes DRC in Magic's full rules and the KLayout deck, LVS against circuits/khot_analog.spice (330 devices and 8 ports match), extraction (4,612 fF of wiring) and the LEF check, and simulates the macro alone from its extraction: the CTAT period is 5.85, 4.32 and 7.73 us, the PTAT period 5.10, 5.13 and 3.80 us and the monitor period 6.18, 6.40 and 4.05 us at tt, ss_cold and ff_hot, with sel, run and mon driven through the logic pins (the project's rows: CTAT period at most 9 us, PTAT and monitor periods at least 1.5 us). A planted fault that crosses the two straps into the timing block fails its LVS. These figures come from the run of .ci/run on a clean clone of commit 00b36a0, 2026-12-23.

![Floor plan of khot_analog](plots/khot_analog_layout.png)

## Conversion sequence

After enable rises the control waits 256 clocks for both loops to settle and then raises done. A start edge that arrives during the wait is held, and its conversion begins when the wait ends, so done first rises with that conversion's n. A start during a conversion is ignored, and enable low aborts at once.

| State | sel | run | Ends when |
|---|---|---|---|
| ready | 0 | 0 | a start edge is accepted (done falls, window and monitor are sampled) |
| ctat_warm | 0 | 1 | the first CTAT period ends; edges seen in its first four clocks are left over from the last PTAT phase and discarded |
| ctat_count | 0 | 1 | W more CTAT periods end; M holds the clocks counted |
| ptat_warm | 1 | 0 for four clocks, then 1 | the first PTAT period ends; edges seen while run is low are discarded |
| ptat_count | 1 | 1 | M clocks have passed; the PTAT periods counted are loaded into n and done rises |

A monitor conversion runs the same states. The control's output mon rises with sel at the end of ctat_count and falls when the control returns to ready, so the second phase counts monitor periods over the M clocks of the CTAT phase and n holds the monitor count. With monitor low, mon stays low and the conversion is exactly the normal one.

Every wait for an oscillator edge is bounded by the 12-bit clock counter. A counter that saturates (M beyond 4095 clocks, or more than 1023 PTAT periods) ends the conversion with n = 0. The osc pulse toggles a flip-flop of its own, and the toggle crosses into the clk domain through a two-stage synchroniser, which follows every period of 1.5 clocks or longer.

## Characteristics

Every figure below comes from one run of `signoff run signoff/khotsense.toml` (in the run of .ci/run on a clean clone of commit 00b36a0, 2026-12-23) on the present design, unless the row names another run, and each row names its source. "Extracted" means all five analog blocks (khot_core, khot_startup, khot_comp, khot_timing and khot_monitor) from their extracted layouts (capacitance only), with the kit inverters of the logic interface from the kit's netlist. "Model" means khotsense/model.py on its own block simulations of that run, which hold the same extracted cells. The corners are tt (tt, 1.2 V, 27 degC), ss_cold (ss, 1.1 V, 0 degC, res and cap low) and ff_hot (ff, 1.5 V, 70 degC, res and cap high). The model and the residual take every corner's process and passives at 1.2 V. Each limit is the specification's unless the row is marked as the project's own.

### Temperature error

| Figure | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| error after the two-point trim at 10 and 60 degC, with quantization of the reading and of both trim readings, each die with its own comparator and timing block mismatch, largest of mean + 3 sigma over 0 to 70 degC (degC) | W = 256, 1.2 V, 1,000 dies | at most 3.0 | 1.13 | 1.22 | 1.15 | model |
| the same with the core's mismatch held at nominal (degC) | the same | | 1.10 | 1.35 | 1.22 | model |
| the same with the oscillator's mismatch held at nominal (degC) | the same | | 1.06 | 1.19 | 1.05 | model |
| the same without jitter (degC) | the same | | 1.11 | 1.22 | 1.15 | model |
| the same without quantization, the smooth code of the same periods (degC) | the same | | 0.92 | 0.80 | 1.02 | model |
| the same for the nominal die, smooth code (degC) | W = 256, 1.2 V | | 0.62 | 0.51 | 0.71 | model |
| the same with the typical curvature of the monitor table taken off each reading, the project's own (degC) | W = 256, 1.2 V, 1,000 dies | at most 3.0 | 0.76 | 0.96 | 0.78 | model |
| error after a one-point trim at 30 degC with the process monitor, across process and mismatch, with the typical curvature taken off (degC) | W = 256, 1.2 V, 1,000 dies, each with its own process point | at most 3.0 (stretch) | 2.57 | 2.72 | 2.53 | model |
| the same for the nominal die of the corner alone (degC) | W = 256, 1.2 V | | 0.39 | 1.45 | 1.78 | model |
| error after a one-point trim at 30 degC on the stored typical curve alone, across process and mismatch (degC) | W = 256, 1.2 V, 1,000 dies, each with its own process point | | 7.64 | 7.63 | 7.73 | model |
| the same on the corner's own process with mismatch, as printed before the monitor (degC) | W = 256, 1.2 V, 1,000 dies | | 2.12 | 5.04 | 8.55 | model |
| error before trim, against the stored typical curve (degC) | W = 256, 1.2 V, 1,000 dies | | 12.3 | 25.2 | 29.5 | model |
| residual of the two-point fit over 0 to 70 degC, before quantization (degC) | 1.2 V, DC, outputs at mid-swing | at most 2.0 | 0.51 | 0.40 | 0.63 | extracted |
| the same over 30 mismatch samples, the project's own (degC) | tt, 1.2 V | at most 2.0 | 0.46 to 0.58 | | | extracted |
| resolution, one LSB as temperature, worst over 0 to 70 degC (degC/LSB) | W = 256 | at most 0.8 | 0.53 | 0.62 | 0.45 | extracted |
| the same over 30 mismatch samples, the project's own (degC/LSB) | tt | at most 0.8 | 0.51 to 0.55 | | | extracted |
| ratio shift from 1.1 to 1.5 V, as temperature (degC) | tt, DC | at most 3.0 | 0.85 | | | extracted |
| spread of IPTAT/ICTAT, sigma/mean over 30 mismatch samples, the project's own stretch row | 27 degC | at most 0.02 (stretch) | 0.029 (missed) | | | extracted |

The error after the two-point trim comes from the quantization of the three conversions (the reading and the two trim readings), from the core's fit residual, from what is left of the oscillator's bow and from the mismatch of the core and of the comparator and timing block. The model takes the oscillator's ramp and dead time from its oscillator decks at 0, 10, 20, 35, 50, 60 and 70 degC, and each die draws its comparator and timing block from 20 fixed mismatch seeds. The rows with one term held at nominal are the same dies and draws; they show that no single term sets the figure. The quantization is the largest: each conversion truncates by up to one LSB, about 0.5 degC at W = 256. The nominal die's 0.51 to 0.71 degC is the core's own residual (0.40 to 0.63 degC) with the bow. Holding the core's mismatch at nominal does not lower the figure at ss_cold and ff_hot, because the two-point trim takes out its gain and slope. The project's aim of 1.0 degC is missed after three recorded attempts (the design note on the two-point error against the aim); it is no row of the sign-off. The jitter estimate of 129 to 222 ppm rms of a count window is under 0.1 LSB at W = 256. Before trim the spread of the ratio (2.9%, almost all of it a gain) and the process spread between the corners read as 12 to 30 degC at 3 sigma against the stored typical curve, so every part needs its trim.

The one-point trim with the monitor is the stretch row of the specification, and it is met: 2.53 to 2.72 degC at 3 sigma, worst at 70 degC, against the aim of 1.5 degC that the project set itself. Without the monitor the stored typical curve alone gives 7.6 to 7.7 degC over the same lot, because the corners' curves differ from the stored one mainly in b/a, which one reading cannot tell from a gain. The monitor count follows the lvt NMOS threshold of the CTAT sensor, but b/a also follows the PMOS corner and the resistor corner, which the count sees less (the design note on the monitor trim's process residual gives the split and the trim methods tried). No die of the 1,000 at any corner lies outside the table's span with its margin in this run; such a die would be trimmed on the extended line, where a production test would reject it. The two-point figures with the curvature taken off show what the table's typical curvature is worth on a die whose a and b are known.

Every model figure in this section comes from the model bench of the same sign-off run, every analog block extracted, with the monitor table and process curves of the `make characterise` run on the same design (2026-12-23, commit ace1df6).

### Conversion

| Figure | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| code against 32 x IPTAT/ICTAT of the converting core, each current averaged over its own phase (LSB) | W = 32 | -2 to 2 | -1.26 (n = 36) | -1.23 (n = 26) | -0.39 (n = 65) | extracted |
| the same over 5 mismatch samples, the project's own (LSB) | W = 32, tt | -2 to 2 | -1.16 to -0.68 | | | extracted |
| model code less transistor code (LSB) | W = 32, tt | -1 to 1 | 0.00 (model 36, transistors 36) | | | model and extracted |
| conversion time, start to done (ms) | W = 32 | at most 0.6 | 0.374 | 0.279 | 0.487 | extracted |
| the same over 5 mismatch samples, the project's own (ms) | W = 32, ff_hot | at most 0.6 | | | 0.475 to 0.497 | extracted |
| the same at 3 sigma over 30 mismatch samples, from each die's oscillating periods through the control's sequence, the project's own (ms) | W = 32, ff_hot | at most 0.6 | | | 0.490 mean, 0.536 at +3 sigma | extracted |
| code at 27 degC, mean over clock phases | W = 256, 1.2 V, nominal die | | 293 | 262 | 332 | model |
| monitor conversion, code against 32 x the mean CTAT period over the mean monitor period of the same run, the project's own (LSB) | W = 32 | -2 to 2 | -0.14 (n = 30) | -0.48 (n = 21) | -0.93 (n = 60) | extracted |
| monitor conversion time, start to done, the project's own (ms) | W = 32 | at most 0.6 | 0.376 | 0.281 | 0.487 | extracted |
| analog power during a monitor conversion, the project's own (uW) | W = 32, 1.2 V, 27 degC | at most 3 | 1.44 | | | extracted |
| jitter estimate of a count window, CTAT / PTAT (ppm rms) | W = 256, .noise | | 161 / 169 | 129 / 164 | 222 / 169 | model (an estimate from .noise) |

The code error of a conversion includes the truncation of the count, which alone lies between 0 and -1 LSB. A 256-period conversion takes about 7.8 times as long as a 32-period one (514 against 66 oscillator periods), about 2.9 ms at tt and 3.8 ms at ff_hot. These two figures are scaled from the 32-period conversion times, not simulated. The conversion time at 3 sigma comes from the headroom bench, which runs the whole analog circuit with each die's mismatch (core and comparator) for a few periods of each phase and adds the control's sequence: 65 CTAT periods, one PTAT period and a fixed 18 us of synchronisers and handshakes, which was set on the design before the monitor so that the nominal die at ff_hot gave 0.400 ms against 0.4005 ms from its whole conversion (headroom and convert benches, ff_hot, every analog block extracted); it was not set again. In this run the mean of the 30 dies, 0.490 ms, lies 0.003 ms above the nominal die's whole conversion, 0.487 ms.

### Oscillator

| Figure | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| comparator offset, sigma of the rising trip over 30 mismatch samples, the project's own (mV) | every corner | at most 6 | 4.72 | 4.76 | 4.67 | extracted |
| trip of the nominal comparator against the threshold, the project's own (mV) | every corner | -5 to 5 | -0.12 | -1.04 | +0.99 | extracted |
| bow of the ratio factor (period ratio of the two phases over the core's DC current ratio) from its line through 10 and 60 degC, largest over 0, 10, 20, 35, 50, 60 and 70 degC, the project's own (%) | the corner's supply, real core | at most 0.2 | 0.013 (at 70 degC) | 0.037 (at 0 degC) | 0.104 (at 70 degC) | extracted, bow bench |
| spread of the bow at 35 degC between the 20 mismatch seeds of the comparator and timing block, sigma (%) | 1.2 V, ideal sources at the nominal core's currents | | 0.071 | 0.044 | 0.043 | model |
| dead time, from the ramp crossing the threshold (or its peak, where the comparator trips below it) to the end of the reset, CTAT / PTAT, the project's own rows of the timing block (% of the period) | timing block and comparator with the core's currents as sources | at most 1 | 6.50 / 7.55 (missed) | 8.92 / 7.98 (missed) | 5.00 / 9.17 (missed) | extracted, `signoff run signoff/khot_timing.toml` |
| the same in ns | the same | | 318 / 312 | 309 / 312 | 341 / 297 | extracted, the same run |
| dead time, the period less the ramp time, CTAT / PTAT / monitor (ns) | at the corner's temperature, 1.2 V, real core (the monitor at 30 degC) | | 37 / 38 / 35 | 36 / 34 / 32 | 42 / 47 / 35 | model's oscillator deck, extracted |
| comparator trip against the threshold while oscillating, CTAT / PTAT (mV) | the same | | +17.1 / +19.5 | +26.1 / +20.2 | +11.6 / +16.5 | model's oscillator deck, extracted |
| mean output current of the worse phase while oscillating, against the same die's DC current at VH/2, the project's own (%) | ss_cold, 30 mismatch samples | at most 0.3 | | 0.165 to 0.255 | | extracted |
| drop of the worse output current held at VH + 60 mV against VH/2, the project's own (%) | the same | at most 2 | | 1.35 to 1.48 | | extracted |

The comparator trips about 300 ns after the ramp crosses the threshold, which the timing block's dead-time rows measure as 5.0 to 9.2% of the periods; those rows stay missed after three recorded attempts (the design note on the comparator's delay from its drawn wiring, and its best of 3.6 to 3.7% at ss_cold with the feed-forward capacitor, whose lead bent the ratio). The lead resistor starts the comparator about 200 ns early in every period, so the model's dead time, the period less the time the current needs to charge the capacitor to the threshold, is 32 to 47 ns, and the trip while oscillating lies 12 to 26 mV above the threshold. A dead time that is the same in both phases and at every temperature drops out of the two-point fit; what the fit cannot remove is the bow, 0.013 to 0.104% at the three corners (0.008 to 0.119% at the ten crossings of doc/crossings.md). At W = 256 one percent of the ratio is about 1.5 degC. The ramp runs past the threshold for the comparator's delay, and the outputs then work above VH/2 on average; the timing capacitor's 17.1 um halves keep that overshoot small enough for the headroom row (the design note on the ramp headroom after the lead resistor). The code rows above carry the dead time's effect and hold.

### Supply, start-up and power

| Figure | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| analog supply power during a conversion (uW) | 1.2 V, 27 degC | at most 3 (stretch 2) | 1.52 | | | extracted |
| start-up, both loops settled and the start-up released, from the start of a 100 us supply ramp (us) | every corner | at most 200 | 133.4 | 156.0 | 137.1 | extracted |
| the same over 30 mismatch samples (us) | ss_cold | at most 200 | | 148.9 to 160.1 | | extracted |
| restart after enable on a steady supply, the project's own (us) | every corner | at most 200 | 42.8 | 55.1 | 64.7 | extracted |
| released start-up current as a share of IPTAT (%) | worse of ramp and restart | at most 1 | 0.157 | 0.123 | 0.219 | extracted |
| the same over 30 mismatch samples, the project's own (%) | ss_cold | at most 1 | | 0.111 to 0.137 | | extracted |
| loop overshoot after a current step, PTAT / CTAT (%) | every corner | at most 20 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | extracted |
| analog current with enable low, the project's own (nA) | every corner | at most 10 | 0.14 | 0.10 | 2.91 | extracted |

Every power figure counts the analog supply alone, and the control's power is not included. The specification judges power at tt alone; the convert bench gives 1.58 uW at ss_cold and 1.96 uW at ff_hot. The settle wait of 256 clocks covers the restart at every corner.

### Control

| Figure | Limit | Value | Source |
|---|---|---|---|
| mismatches of the self-checking testbench against the reference model of the control | 0 | 0 | RTL in Icarus |
| output bits unknown after reset | 0 | 0 | RTL in Icarus |
| worst setup slack, ss_n40C_1v28 and ff_n40C_1v56, 5% derate (ns) | at least 0 | 6.12 | routed on sky130_fd_sc_hd (OpenROAD) |
| worst hold slack, the same (ns) | at least 0 | 0.26 | routed on sky130_fd_sc_hd (OpenROAD) |
| routing, antenna and placement violations | 0 | 0 | routed on sky130_fd_sc_hd (OpenROAD) |

The kit has no Liberty below 1.28 V, so the control is timed at ss_n40C_1v28, and its 1 us clock period leaves the margin for 1.1 V. The worst setup path is the osc toggle into the clk domain, which the constraints bound at 10 ns like every crossing. The control holds 78 flip-flops and 500 cells after synthesis.

## Trim

The code of one die follows 1/N = a/T + b closely, with T in kelvin, because ICTAT/IPTAT is near linear in 1/T. The two-point trim takes one conversion with the 256-period window at 10 degC and one at 60 degC, at 1.2 V, and fits a and b through them. Each later code is read as T = a / (1/N - b) - 273.15. khotsense/trim.py holds the fit and the reading, and its command prints the temperature of each code:

    python3 -m khotsense.trim --point 10:N10 --point 60:N60 CODE [CODE ...]

Readings and codes may be decimals. The command stops with a message and a non-zero status on a missing or garbled reading, on two readings at one temperature, and on a code that gives no temperature. With a single point at 30 degC it does the one-point trim, which scales a and b of a stored typical curve by the one factor that puts the curve through the reading. The curve is the table that production stores for every die (`--curve tables/typical_curve.csv`, the nominal die's code at each degree at tt), or its a and b given as `--nominal A B` in code units:

    python3 -m khotsense.trim --point 30:N30 --curve tables/typical_curve.csv CODE [CODE ...]

The one-point trim with the monitor takes one normal conversion N30 and one monitor conversion COUNT, both with the 256-period window, at 30 degC and 1.2 V:

    python3 -m khotsense.trim --point 30:N30 --monitor COUNT CODE [CODE ...]

It reads the monitor table (tables/monitor_trim.csv, or `--table FILE`), fits b/a of the table's 15 process points as a line in the monitor count, takes r = b/a at the die's count, puts the line 1/N = a (1/T + r) through N30, and takes the table's typical curvature off each reading. A monitor count outside the span of the table's counts widened by 6% (3 sigma of the monitor's own mismatch) is an error, as are a missing or garbled count and a missing, garbled or inconsistent table. With `--table` and two points the two-point trim takes the curvature off too.

`make characterise` makes the two tables outside CI: it runs the model's nominal curve and monitor count at tt, ss, ff, sf and fs, each with res and cap typical, low and high together, at 1.2 V with every drawn cell extracted, and writes tables/monitor_trim.csv (each point's monitor count and the a and b of its line through 10 and 60 degC, and the tt curve's departure from its own line, the typical curvature) and tables/process_curves.csv (each point's code at every degree), each with a comment line that names the run. The model holds the table against its own simulation at each sign-off corner's process point (the project's rows monitor_table and curve_table), so a changed circuit fails the sign-off until the tables are remade.

| Process point, 1.2 V | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| monitor count at 30 degC, W = 256 | 244.8 | 221.1 | 274.1 | 289.5 | 209.2 |
| b/a of the 10/60 degC line (1/K) | -0.002001 | -0.001903 | -0.002110 | -0.002137 | -0.001877 |

The figures are the nominal die's, res and cap typical, from the `make characterise` run recorded in the table's first line. Along ss to ff and along fs to sf a higher count comes with a more negative b/a, but the two axes do not lie on one line (fs reads a lower count than ss with a b/a of smaller magnitude, sf a higher count than ff with one of larger magnitude), and the resistor corners move b/a by about 4% for 2.5% of count; the line through all 15 points is what the trim uses.

## Model

khotsense/model.py is the model of the sensor at one corner. The model bench simulates its blocks at that corner through the sign-off's own models and netlists, with all four drawn analog blocks from their extraction:

- the core over 0 to 70 degC at DC with its outputs held at the oscillator's mid-swing, once at nominal and once for each of 30 fixed mismatch seeds. The ratio of each seed, against the nominal one, is fitted as a gain and a slope in temperature, and the 1,000 dies are drawn from the spread of those two numbers (fixed seed). Mirror, loop and resistor mismatch all come from these samples. The fit leaves under 0.15% of the ratio unexplained at any corner.
- the oscillator with the real core at 0, 10, 20, 35, 50, 60 and 70 degC, giving the ramp time and the dead time of each phase. The ramp time scales with the current ratio and the dead time does not, which is how the dead time and the phase difference of the comparator's trip reach the code. Straight lines between these temperatures follow the ratio factor within 0.085% (a 5 degC scan at tt, extracted, on an earlier design of the timing block; not run again on the present one).
- the comparator and timing block alone, fed by ideal current sources at the nominal core's DC currents, nominal and with each of 20 fixed mismatch seeds at the same temperatures and in the monitor phase at 30 degC. Each seed's ramp factor and dead time of each phase, over the nominal ones of the same deck, scale the real-core oscillator of the die that draws it, so the bow and the trips vary between dies. Each die draws one seed (fixed seed).
- the output current noise of the core and the input noise of the comparator's first stage at the corner's temperature (.noise). ngspice has no periodic noise analysis, so the jitter is an estimate: the current noise averaged over each count window, and the comparator noise from the period's frequency up to half the inverse of the reset time, added over the periods of the window. Flicker noise below 1 Hz and the reset noise of the timing capacitor are left out.

Each die is then converted through the control's sequence with a uniform clock phase at the first edge of each phase: M = ceil(W Tctat/Tclk - phase), N = floor((M + phase')/(Tptat/Tclk)). The trim readings at 10 and 60 degC (or 30 degC) are conversions of their own, so they carry their own quantization and jitter. The figure is the largest of |mean| + 3 sigma of the error over the dies, taken at each degree from 0 to 70 degC. Beside the two-point figure the model prints it again with one term at a time held at its nominal value (the core's mismatch, the oscillator's mismatch, the jitter, and the quantization, for which the smooth code of the same periods stands in), on the same dies and draws, and the nominal die's own error, so each term's share can be read off.

The one-point figures draw process as well as mismatch. Each die gets a process point on three axes, tt to ff (ss at -1), tt to sf (fs at -1) and res and cap together (low at -1, high at +1), each normal with the kit's corners at 3 sigma and drawn again beyond them, and its nominal curve and monitor count are interpolated between the 15 points of the process curves. They are scaled by this run's own nominal curve and count over the table's at the corner's own process point, and then carry the die's mismatch. The core deck holds the monitor too, so each of the 30 seeds gives the monitor's current against ICTAT beside the ratio's gain and slope, and the dies are drawn from the three together (the monitor's spread is 1.83 to 1.90% and its correlation with the gain about 0.68, through the shared ICTAT mirror). Each die's monitor count is a conversion of its own through the control's sequence at 30 degC, from the oscillator deck run with the second phase on the monitor. Its trim is the monitor trim of khotsense/trim.py on the stored table. The two-point figure of the specification keeps each corner's own process with mismatch, as before.

## Plots

![Code against temperature](plots/code_vs_temperature.png)

N = 256 x IPTAT/ICTAT of the sensing core over 0 to 70 degC at 1.2 V at each corner, from the core_temp bench on the extracted core and start-up. `make plots` remakes it with scripts/plot_curves.py.

![Error after trim](plots/trim_error.png)

Mean and 3 sigma of the model's error after the two-point trim and after the one-point trim at 30 degC with the process monitor, over 0 to 70 degC at each corner, 1,000 dies at 1.2 V with the 256-period window, all five analog blocks extracted. `make plots` remakes it with scripts/plot_trim.py from the model bench; this one is from its run on the design of commit 00b36a0 (2026-12-23), whose figures equal those of the sign-off run above.

![Layout of khot_core](plots/khot_core_layout.png)

khot_core, 192.9 x 146.9 um: the 37 mirror units in one common-centroid array inside a ring of dummies, the beta multiplier's 2 and 24 units in a common-centroid array with dummies beside the CTAT sensor and follower units, and the 10 PTAT and 40 CTAT res_high_po segments interdigitated in one array. `make layout-plot` remakes it with scripts/plot_layout.py.

![Layout of khot_comp](plots/khot_comp_layout.png)

khot_comp, 84.4 x 27.1 um: the input pair (two 10/1 um units a side) and the NMOS load (two 2/2.5 um units a side), each common-centroid with a dummy at each row end, the bias units, and the second stage, gate and driver beside the small nfets in the lower band.

![Layout of khot_timing](plots/khot_timing_layout.png)

khot_timing, 120.0 x 326.7 um: the threshold resistor's segments in one array with end dummies, the two halves of the timing capacitor and the lead resistor in the upper band, away from the switching lines, and the two steering paths into the ramp drawn alike. `make layout-plot` remakes these plots.

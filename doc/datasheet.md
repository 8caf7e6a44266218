# khotsense temperature sensor

khotsense is an all-MOS temperature sensor for SKY130, built for a wireless sensor node that runs from an RF energy harvester and a small rechargeable cell. It works from one supply of 1.1 to 1.5 V over 0 to 70 degC, draws under 3 uW while it converts, and reads the die temperature as a count N = W x IPTAT/ICTAT, where W is a window of 32 or 256 oscillator periods. After a two-point trim at 10 and 60 degC the temperature follows from 1/N = a/T + b, with T in kelvin.

## Design

Two self-biased loops in weak inversion make the currents. A beta multiplier of nfet_01v8_lvt units (2 against 24 units) sets a PTAT delta VGS across a res_high_po resistor, and a second loop forces the VGS of an nfet_01v8_lvt diode across a resistor of the same type, which gives the CTAT current. Long-channel pfet_01v8_lvt mirrors copy both currents out, with no cascode, because 1.1 V at the slow corner and 0 degC leaves no room for one. A diode-chain start-up serves both loops and releases each once it conducts.

One relaxation oscillator turns each current into a period. The selected current charges a cap_mim_m3_1 timing capacitor, and a two-stage comparator with hysteresis resets it when the ramp reaches a threshold made by a CTAT copy across res_high_po. The CTAT period is therefore C R_th times a mirror ratio and follows the passives alone. The control (khot_ctrl, SystemVerilog) first counts clocks M over W CTAT periods and then counts PTAT periods over the same M clocks. The clock period, the capacitor, the comparator threshold and the resistor sheet value appear in both periods and cancel to first order. The reset time of the oscillator adds to both periods and does not cancel, and the model carries it.

| Block | Contents | View in the figures below |
|---|---|---|
| khot_core | PTAT beta multiplier, CTAT loop, output mirrors (6 PTAT and 5 CTAT units to the oscillator, 6 CTAT units for the threshold), power-down | extracted layout, 186.9 x 146.9 um |
| khot_startup | diode-chain start-up, one injection and one release path for each loop | extracted layout, 56.1 x 36.0 um |
| khot_comp | two-stage continuous-time comparator, PMOS input pair, feed-forward capacitor, switched-sink hysteresis | schematic with junction areas and estimated wire loads |
| khot_timing | 26 x 26 um timing capacitor (1.35 pF drawn), reset one-shot, steering and dump switches, 2.99 Mohm threshold resistor, osc pulse stretcher | schematic with junction areas and estimated wire loads |
| khot_ctrl | conversion control | RTL in Icarus; routed on sky130_fd_sc_hd by the OpenROAD flow |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.5 V, one supply for the analog blocks and the logic |
| clk | in | 1 MHz clock |
| enable | in | High runs the sensor. Low powers down every analog block and resets the logic asynchronously; the reset is released on clk. It must be low while the supply ramps. |
| start | in | a rising edge, synchronised to clk, requests one conversion |
| window | in | 0 selects 32 periods, 1 selects 256; sampled when a conversion is accepted |
| n[9:0] | out | result, loaded at the end of a conversion and held until the next one ends; 0 marks a timed-out or saturated conversion |
| done | out | low in reset and during the settle wait; rises when the sensor is ready, falls when a start is accepted, rises again when n is loaded |

## Conversion sequence

After enable rises the control waits 256 clocks for both loops to settle and then raises done. A start edge that arrives during the wait is held, and its conversion begins when the wait ends, so done first rises with that conversion's n. A start during a conversion is ignored, and enable low aborts at once.

| State | sel | run | Ends when |
|---|---|---|---|
| ready | 0 | 0 | a start edge is accepted (done falls, window is sampled) |
| ctat_warm | 0 | 1 | the first CTAT period ends; edges seen in its first four clocks are left over from the last PTAT phase and discarded |
| ctat_count | 0 | 1 | W more CTAT periods end; M holds the clocks counted |
| ptat_warm | 1 | 0 for four clocks, then 1 | the first PTAT period ends; edges seen while run is low are discarded |
| ptat_count | 1 | 1 | M clocks have passed; the PTAT periods counted are loaded into n and done rises |

Every wait for an oscillator edge is bounded by the 12-bit clock counter. A counter that saturates (M beyond 4095 clocks, or more than 1023 PTAT periods) ends the conversion with n = 0. The osc pulse toggles a flip-flop of its own, and the toggle crosses into the clk domain through a two-stage synchroniser, which follows every period of 1.5 clocks or longer.

## Characteristics

Every figure below comes from one run of `signoff run signoff/khotsense.toml` (through `make signoff`) on the present design, and each row names its source. "Extracted" means the drawn khot_core and khot_startup from their extracted layouts (capacitance only) with the comparator and timing block from their schematics. "Model" means khotsense/model.py on its own block simulations of that run, which hold the same extracted cells. The corners are tt (tt, 1.2 V, 27 degC), ss_cold (ss, 1.1 V, 0 degC, res and cap low) and ff_hot (ff, 1.5 V, 70 degC, res and cap high). The model and the residual take every corner's process and passives at 1.2 V. Each limit is the specification's unless the row is marked as the project's own.

### Temperature error

| Figure | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| error after the two-point trim at 10 and 60 degC, with quantization of the reading and of both trim readings, largest of mean + 3 sigma over 0 to 70 degC (degC) | W = 256, 1.2 V, 1,000 dies | at most 3.0 | 0.99 | 1.12 | 0.96 | model |
| error after a one-point trim at 30 degC, the same (degC) | W = 256, 1.2 V, 1,000 dies | at most 3.0 (stretch) | 1.82 | 1.80 | 1.97 | model |
| error before trim, against the nominal die's curve (degC) | W = 256, 1.2 V, 1,000 dies | | 13.8 | 14.8 | 12.8 | model |
| residual of the two-point fit over 0 to 70 degC, before quantization (degC) | 1.2 V, DC, outputs at mid-swing | at most 2.0 | 0.51 | 0.40 | 0.63 | extracted |
| the same over 30 mismatch samples, the project's own (degC) | tt, 1.2 V | at most 2.0 | 0.43 to 0.61 | | | extracted |
| resolution, one LSB as temperature, worst over 0 to 70 degC (degC/LSB) | W = 256 | at most 0.8 | 0.53 | 0.62 | 0.45 | extracted |
| the same over 30 mismatch samples, the project's own (degC/LSB) | tt | at most 0.8 | 0.50 to 0.55 | | | extracted |
| ratio shift from 1.1 to 1.5 V, as temperature (degC) | tt, DC | at most 3.0 | 0.85 | | | extracted |
| spread of IPTAT/ICTAT, sigma/mean over 30 mismatch samples, the project's own stretch row | 27 degC | at most 0.02 (stretch) | 0.030 (missed) | | | extracted |

The error after trim comes from the quantization of the three conversions (the reading and the two trim readings) and from the fit residual. The same model, rerun outside CI on the simulations of the sign-off run at tt with its terms removed one at a time, gave 0.59 degC without quantization, 0.48 degC with neither quantization nor mismatch, and 0.99 degC without jitter. The jitter estimate of 105 to 211 ppm rms of a count window is under 0.1 LSB at W = 256. Before trim the spread of the ratio (3.0%, almost all of it a gain) reads as about 13 degC at 3 sigma, so every part needs its trim.

### Conversion

| Figure | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| code against 32 x IPTAT/ICTAT of the converting core, each current averaged over its own phase (LSB) | W = 32 | -2 to 2 | -1.25 (n = 36) | -0.21 (n = 27) | -0.37 (n = 65) | extracted |
| the same over 5 mismatch samples, the project's own (LSB) | W = 32, tt | -2 to 2 | -0.96 to -0.46 | | | extracted |
| model code less transistor code (LSB) | W = 32, tt | -1 to 1 | +0.21 (model 36.21, transistors 36) | | | model and extracted |
| conversion time, start to done (ms) | W = 32 | at most 0.6 | 0.358 | 0.262 | 0.477 | extracted |
| the same over 5 mismatch samples, the project's own (ms) | W = 32, ff_hot | at most 0.6 | | | 0.419 to 0.566 | extracted |
| code at 27 degC, mean over clock phases | W = 256, 1.2 V, nominal die | | 294 | 263 | 333 | model |
| oscillator reset time, CTAT / PTAT phase (ns) | at the corner's temperature, 1.2 V | | 11.6 / 11.6 | 10.6 / 10.4 | 14.7 / 15.3 | model's oscillator deck, extracted core |
| ramp peak above the threshold, CTAT / PTAT phase (mV) | the same | | 0.91 / 0.74 | 2.10 / 1.73 | 0.55 / 0.19 | model's oscillator deck, extracted core |
| jitter estimate of a count window, CTAT / PTAT (ppm rms) | W = 256, .noise | | 130 / 144 | 105 / 144 | 211 / 161 | model (an estimate from .noise) |

The code error of a conversion includes the truncation of the count, which alone lies between 0 and -1 LSB. A 256-period conversion takes about 7.8 times as long as a 32-period one (514 against 66 oscillator periods), about 2.8 ms at tt and 3.7 ms at ff_hot. These two figures are scaled from the 32-period conversion times, not simulated.

### Supply, start-up and power

| Figure | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| analog supply power during a conversion (uW) | 1.2 V, 27 degC | at most 3 (stretch 2) | 1.46 | | | extracted |
| start-up, both loops settled and the start-up released, from the start of a 100 us supply ramp (us) | every corner | at most 200 | 133.4 | 155.9 | 137.0 | extracted |
| the same over 30 mismatch samples (us) | ss_cold | at most 200 | | 149.2 to 160.0 | | extracted |
| restart after enable on a steady supply, the project's own (us) | every corner | at most 200 | 42.8 | 55.1 | 64.6 | extracted |
| released start-up current as a share of IPTAT (%) | worse of ramp and restart | at most 1 | 0.157 | 0.123 | 0.219 | extracted |
| the same over 30 mismatch samples, the project's own (%) | ss_cold | at most 1 | | 0.111 to 0.135 | | extracted |
| loop overshoot after a current step, PTAT / CTAT (%) | every corner | at most 20 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | extracted |
| analog current with enable low, the project's own (nA) | every corner | at most 10 | 0.13 | 0.10 | 2.70 | extracted |

The specification judges power at tt alone. The settle wait of 256 clocks covers the restart at every corner.

### Control

| Figure | Limit | Value | Source |
|---|---|---|---|
| mismatches of the self-checking testbench against the reference model of the control | 0 | 0 | RTL in Icarus |
| output bits unknown after reset | 0 | 0 | RTL in Icarus |
| worst setup slack, ss_n40C_1v28 and ff_n40C_1v56, 5% derate (ns) | at least 0 | 6.19 | routed on sky130_fd_sc_hd (OpenROAD) |
| worst hold slack, the same (ns) | at least 0 | 0.25 | routed on sky130_fd_sc_hd (OpenROAD) |
| routing, antenna and placement violations | 0 | 0 | routed on sky130_fd_sc_hd (OpenROAD) |

The kit has no Liberty below 1.28 V, so the control is timed at ss_n40C_1v28, and its 1 us clock period leaves the margin for 1.1 V. The worst setup path is the osc toggle into the clk domain, which the constraints bound at 10 ns like every crossing. The control holds 76 flip-flops and 492 cells after synthesis.

## Trim

The code of one die follows 1/N = a/T + b closely, with T in kelvin, because ICTAT/IPTAT is near linear in 1/T. The two-point trim takes one conversion with the 256-period window at 10 degC and one at 60 degC, at 1.2 V, and fits a and b through them. Each later code is read as T = a / (1/N - b) - 273.15. khotsense/trim.py holds the fit and the reading, and its command prints the temperature of each code:

    python3 -m khotsense.trim --point 10:N10 --point 60:N60 CODE [CODE ...]

Readings and codes may be decimals. The command stops with a message and a non-zero status on a missing or garbled reading, on two readings at one temperature, and on a code that gives no temperature. With a single point at 30 degC it does the one-point trim, which scales a and b of a nominal curve (given as `--nominal A B`, in code units) by the one factor that puts the curve through the reading.

## Model

khotsense/model.py is the model of the sensor at one corner. The model bench simulates its blocks at that corner through the sign-off's own models and netlists, with the drawn core and start-up from their extraction:

- the core over 0 to 70 degC at DC with its outputs held at the oscillator's mid-swing, once at nominal and once for each of 30 fixed mismatch seeds. The ratio of each seed, against the nominal one, is fitted as a gain and a slope in temperature, and the 1,000 dies are drawn from the spread of those two numbers (fixed seed). Mirror, loop and resistor mismatch all come from these samples. The fit leaves under 0.15% of the ratio unexplained at any corner.
- the oscillator with the real core at 0, 35 and 70 degC, giving the ramp time and the reset time of each phase. The ramp time scales with the current ratio and the reset time does not, which is how the reset time and the phase difference of the comparator's trip reach the code.
- the output current noise of the core and the input noise of the comparator's first stage at the corner's temperature (.noise). ngspice has no periodic noise analysis, so the jitter is an estimate: the current noise averaged over each count window, and the comparator noise from the period's frequency up to half the inverse of the reset time, added over the periods of the window. Flicker noise below 1 Hz and the reset noise of the timing capacitor are left out.

Each die is then converted through the control's sequence with a uniform clock phase at the first edge of each phase: M = ceil(W Tctat/Tclk - phase), N = floor((M + phase')/(Tptat/Tclk)). The trim readings at 10 and 60 degC (or 30 degC) are conversions of their own, so they carry their own quantization and jitter. The figure is the largest of |mean| + 3 sigma of the error over the dies, taken at each degree from 0 to 70 degC.

The one-point trim uses the nominal die of the same corner as its curve. A production trim would use one nominal curve for every lot, so the process spread between corners, which the model does not draw, would add to its figure.

## Plots

![Code against temperature](plots/code_vs_temperature.png)

N = 256 x IPTAT/ICTAT of the sensing core over 0 to 70 degC at 1.2 V at each corner, from the core_temp bench on the extracted core and start-up. `make plots` remakes it with scripts/plot_curves.py.

![Error after trim](plots/trim_error.png)

Mean and 3 sigma of the model's error after the two-point and the one-point trim over 0 to 70 degC at each corner, 1,000 dies at 1.2 V with the 256-period window. `make plots` remakes it with scripts/plot_trim.py from the model bench.

![Layout of khot_core](plots/khot_core_layout.png)

khot_core, 186.9 x 146.9 um: the 37 mirror units in one common-centroid array inside a ring of dummies, the beta multiplier's 2 and 24 units in a common-centroid array with dummies beside the CTAT sensor and follower units, and the 10 PTAT and 40 CTAT res_high_po segments interdigitated in one array. `make layout-plot` remakes it with scripts/plot_layout.py.

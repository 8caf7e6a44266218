# khotsense

khotsense is an on-die temperature sensor for SKY130 built for a wireless sensor node that runs from an RF energy harvester and a small rechargeable cell. It converts die temperature into a count N = W x IPTAT/ICTAT using only MOS devices in subthreshold, on a supply of 1.1 to 1.5 V, with under 3 uW on its analog supply (the control not counted). A PTAT beta multiplier and a CTAT VGS/R loop make the two currents, long-channel PMOS mirrors copy them out, and one relaxation oscillator turns each current into a period. The conversion control counts clocks over W CTAT periods and then counts PTAT periods over the same clocks, so the clock, the timing capacitor, the comparator threshold and the resistor sheet value cancel to first order. A two-point trim of 1/N = a/T + b at 10 and 60 degC gives the temperature. A process monitor, a resistor from the supply that charges the same oscillator in place of IPTAT, is read as a third conversion through the same counters and lets a one-point trim at 30 degC take each part's curve from a stored table.

```
+------------------------------------- khot_analog, drawn macro, 615.4 x 377.6 um --------------------------------------+
|                                                                                                                       |
|  +----------------- khot_core ------------------+   +- khot_monitor -+   +------- khot_timing -------+   +- khot_comp -+ |
|  | PTAT beta multiplier ---- iptat -------------+---| pass (mon_b) --+---| steering (sel) --> ramp --+---| inp         | |
|  | CTAT VGS/R loop --------- ictat -------------+---| pass (mon_b) --+---| cap_mim_m3_1 ramp         |   |             | |
|  |                                              |   | vdd -> 12 Mohm |   | lead 0.9 Mohm -> store cap|   |             | |
|  |                                              |   |  -> steered    |   |                           |   |             | |
|  |                                              |   |   (mon)        |   |                           |   |             | |
|  |                          ith ----------------+---+----------------+---| res_high_po --> vth ------+---| inn     out | |
|  | khot_startup             ibias --------------+---+----------------+---+---------------------------+---| ibias    |  | |
|  +----------------------------------------------+                        | reset (cmp, run) <--------+---+-- cmp <--+  | |
|                                                                          | osc buffer --> osc -+     |   +-------------+ |
|                                                                          +---------------------|-----+                   |
|  kit inverters sky130_fd_sc_hd__inv_1 on vddd: enable, sel_in, run_in, mon_in in; osc_out out                         |
+---^--------^--------^--------^--------------------------------------------------------------------|-------------------+
    |        |        |        |                                                                    |
  enable   sel_in   run_in   mon_in                                                              osc_out
    |        |        |        |                                                                    |
 clk, start, window, monitor --> khot_ctrl (SystemVerilog, routed on sky130_fd_sc_hd) <-------------+
                                 n[9:0], done; sel, run and mon drive sel_in, run_in and mon_in
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the design, the ports, the analog macro, the conversion sequence, the trim procedure and every figure with its source. All five analog blocks are drawn, and every transistor figure comes from their extracted layouts (capacitance only), with the kit inverters at the logic interface from the kit's netlist. The figures below come from `signoff run signoff/khotsense.toml` in the run of .ci/run on a clean clone of commit 00b36a0, 2026-12-23, which gave SIGNOFF PASS. The corners are tt (tt, 1.2 V, 27 degC), ss_cold (ss, 1.1 V, 0 degC, res and cap low) and ff_hot (ff, 1.5 V, 70 degC, res and cap high), and every limit is the specification's unless the row says otherwise.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| trim_error, after the two-point trim, 1,000 dies, W = 256, 1.2 V, the comparator and timing block varied between dies (degC, 3 sigma) | at most 3.0 | 1.13 | 1.22 | 1.15 | model |
| the same with one term held at its nominal value: core / oscillator / jitter / quantization (degC, 3 sigma) | | 1.10 / 1.06 / 1.11 / 0.92 | 1.35 / 1.19 / 1.22 / 0.80 | 1.22 / 1.05 / 1.15 / 1.02 | model |
| the same for the nominal die, smooth code (degC) | | 0.62 | 0.51 | 0.71 | model |
| the same with the typical curvature taken off, the project's own (degC, 3 sigma) | at most 3.0 | 0.76 | 0.96 | 0.78 | model |
| trim_error_one_point, stretch, one-point trim with the process monitor, 1,000 dies across process and mismatch (degC, 3 sigma) | at most 3.0 | 2.57 | 2.72 | 2.53 | model |
| ratio_bow, the oscillator's ratio factor against its line through 10 and 60 degC, 0 to 70 degC, the project's own (%) | at most 0.2 | 0.013 | 0.037 | 0.104 | extracted |
| agreement, model code less transistor code, W = 32 (LSB) | -1 to 1 | 0.00 | | | model and extracted |
| function, code against 32 x IPTAT/ICTAT of the converting core (LSB) | -2 to 2 | -1.26 | -1.23 | -0.39 | extracted |
| conversion time, W = 32 (ms) | at most 0.6 | 0.374 | 0.279 | 0.487 | extracted |
| the same at 3 sigma over 30 mismatch samples, the project's own (ms) | at most 0.6 | | | 0.536 | extracted |
| analog power during conversion (uW) | at most 3 (stretch 2) | 1.52 | | | extracted |
| monitor conversion, code against 32 x the CTAT over the monitor period of the same run, the project's own (LSB) | -2 to 2 | -0.14 | -0.48 | -0.93 | extracted |
| monitor conversion time, W = 32 / analog power, the project's own (ms / uW) | at most 0.6 / at most 3 | 0.376 / 1.44 | 0.281 | 0.487 | extracted |
| monitor table against this run at the corner's process point, the project's own (%) | -1 to 1 | 0.00 | 0.00 | 0.00 | model |
| residual of the two-point fit, before quantization (degC) | at most 2.0 | 0.51 | 0.40 | 0.63 | extracted |
| resolution, W = 256 (degC/LSB) | at most 0.8 | 0.53 | 0.62 | 0.45 | extracted |
| start-up from a 100 us ramp, every corner / 30 samples at ss_cold (us) | at most 200 | 133.4 | 156.0 / 160.1 | 137.1 | extracted |
| comparator offset, sigma of 30 samples, the project's own (mV) | at most 6 | 4.72 | 4.76 | 4.67 | extracted |
| oscillating output current against DC at VH/2, worst of 30 samples at ss_cold, the project's own (%) | at most 0.3 | | 0.255 | | extracted |
| logic bench failures / unknown bits after reset | 0 | 0 / 0 | | | RTL in Icarus |
| setup / hold slack, slow and fast Liberty, 5% derate (ns); routing, antenna and placement violations | at least 0; 0 | 6.12 / 0.26; 0 | | | OpenROAD flow |

Every row of the specification is met, its stretch row on the one-point trim included: with the process monitor the one-point trim at 30 degC errs 2.53 to 2.72 degC at 3 sigma over a lot drawn across the kit's process corners and mismatch, against 7.6 to 7.7 degC on the stored typical curve alone. It misses the project's aim of 1.5 degC, because b/a follows the PMOS and resistor corners as well as the lvt NMOS threshold that the monitor count reads (the design note on the monitor trim's process residual). The two-point error is 1.13 to 1.22 degC at 3 sigma with the comparator and timing block drawn from 20 mismatch seeds between dies, against the project's aim of 1.0 degC, which is missed after three recorded attempts (the design note on the two-point error against the aim). The aim is no row of the sign-off, so the sign-off does not print it as missed; the model prints the figure in every run. Holding any one term at its nominal value lowers it by at most 0.43 degC (the quantization, at ss_cold), and the nominal die alone errs 0.51 to 0.71 degC, so no single term sets it. The oscillator's ratio factor bows by at most 0.104% (the design notes on the oscillator's ratio bow and on the ramp headroom after the lead resistor). The project's stretch row on the spread of IPTAT/ICTAT misses (0.029 against 0.02; the design note on the ratio spread's sizing). Two rows of the project's own miss and stay on signoff/pending, which CI prints after every run: the dead time of each phase, which the timing block's sign-off holds to 1% of the period. With the lead resistor it is 6.5, 8.9 and 5.0% of the CTAT period and 7.5, 8.0 and 9.2% of the PTAT period at tt, ss_cold and ff_hot (`signoff run signoff/khot_timing.toml`, same CI run): the comparator trips about 300 ns after the ramp crosses the threshold, and the lead, which takes about 200 ns out of every period, is not seen by these rows. Their best figures, 3.6 and 3.7% at ss_cold, came from the comparator with the feed-forward capacitor, whose bow the trim could not remove (the design note on the comparator's delay from its drawn wiring). The code rows above carry the dead time's effect and hold.

The benches were also run at ten crossings of the ranges that the locked corners do not cover. `make crossings` runs them outside CI and writes doc/crossings.md. Its last run (2026-12-23, on the design of commit ace1df6, every analog block extracted, 20 minutes with 5 jobs) met every row of the specification at every crossing that runs its bench, the monitor conversion's rows at the six ss and ff crossings, and the project's rows at every crossing: the bow 0.008 to 0.119% (worst at ff, 1.1 V, 70 degC with res and cap high, against 0.2%), the oscillating current 0.197 to 0.280% below the DC one (against 0.3%) and the current held at VH + 60 mV 0.77 to 1.45% below it (against 2%). The 32-period conversion takes up to 0.489 ms, at ff, 1.1 V, 70 degC with res and cap high. The power stretch row, set at tt, reads up to 2.61 uW at the 1.5 V crossings and gates nothing.

## Layout

Every analog block is drawn by a short gdstk script in layout/ (khot_core.py, khot_startup.py, khot_comp.py, khot_timing.py, khot_monitor.py), on the shared device, strap and channel primitives of layout/devices.py, and layout/khot_analog.py joins them into one macro. Each script reads the devices of its block from the schematic and stops if one has no place. `make layout` writes the GDS files and the macro's LEF abstract under build/layout, which are never committed. In khot_core the 37 mirror units share one common-centroid array inside a ring of dummies, the beta multiplier's 2 and 24 units form a common-centroid array with dummies, and the PTAT and CTAT res_high_po segments are interdigitated in one array with end dummies. In khot_comp the input pair and the load are each common-centroid with dummies. In khot_timing the two steering paths into the ramp are drawn alike, the timing capacitor is two 17.1 x 17.1 um cap_mim_m3_1 halves, the ramp half on the comparator's input and the store half behind a 0.9 Mohm lead resistor of three res_high_po units, and the threshold resistor's segments lie in one array with end dummies. In khot_monitor the two pass switches sit side by side in one orientation, and the 44 resistor segments lie in one array with end dummies.

| Cell | Size (um) | DRC (Magic full, KLayout deck) | LVS (netgen, as the sign-off counts) | Extracted wiring | Row on the cell alone |
|---|---|---|---|---|---|
| khot_core | 192.9 x 146.9 | no violation | 143 devices, 16 ports match | 1667 fF | residual 0.51 / 0.40 / 0.63 degC |
| khot_startup | 56.1 x 36.0 | no violation | 27 devices, 10 ports match | 195 fF | (with khot_core) |
| khot_comp | 84.4 x 27.1 | no violation | 33 devices, 8 ports match | 218 fF | offset sigma 4.72 / 4.76 / 4.67 mV |
| khot_timing | 120.0 x 326.7 | no violation | 59 devices, 15 ports match | 282 fF | dead time 6.5 / 8.9 / 5.0 % (CTAT), 7.5 / 8.0 / 9.2 % (PTAT), missed |
| khot_monitor | 41.6 x 316.9 | no violation | 48 devices, 8 ports match | 50 fF | leak into the PTAT path 0.0014 / 0.0014 / 0.0028 %, pass-switch drop 0.70 / 10.9 / 0.11 mV |
| khot_analog | 615.4 x 377.6 | no violation | 330 devices, 8 ports match | 4612 fF | CTAT period 5.85 / 4.32 / 7.73 us, PTAT period 5.10 / 5.13 / 3.80 us, monitor period 6.18 / 6.40 / 4.05 us |

Figures are at tt / ss_cold / ff_hot, from `signoff run` of signoff/khot_core.toml, khot_comp.toml, khot_timing.toml, khot_monitor.toml and khot_analog.toml, each of kind analog, in the run of .ci/run on a clean clone of commit 00b36a0 (2026-12-23). khot_core, khot_comp, khot_monitor and khot_analog give SIGNOFF PASS; khot_timing gives SIGNOFF OPEN with its dead-time rows on the pending list. In signoff/khotsense.toml the five leaf cells carry their layout keys, so every bench simulates their extraction. The macro has a configuration of its own, because a listed parent hides its children's layout; it also runs the LEF check. Planted layout faults: a core mirror unit without its gate contact, and the two straps into the timing block crossed in the macro, each fail LVS.

The macro places the blocks in one row (khot_startup, khot_core, khot_monitor, khot_timing, khot_comp and eight kit inverters between tap cells) under met3 trunks, and its eight pins (vdda, vddd, vss, enable, sel_in, run_in, mon_in, osc_out) are met3 bars at the left edge, near the top. The core's two currents reach the timing block through the monitor on four straps drawn alike in pairs. The datasheet gives their functions.

![Floor plan of khot_analog](doc/plots/khot_analog_layout.png)

## Design files

| Path | Contents |
|---|---|
| circuits/khot_core.spice | PTAT beta multiplier, CTAT loop, output mirrors, power-down |
| circuits/khot_startup.spice | diode-chain start-up with one injection and one release path for each loop |
| circuits/khot_comp.spice | two-stage continuous-time comparator with hysteresis |
| circuits/khot_timing.spice | timing capacitor, reset, steering and dump switches, threshold resistor, output buffer |
| circuits/khot_monitor.spice | process monitor: a pass switch in each current path and the monitor resistor from the supply |
| circuits/khot_analog.spice | the analog macro: the five blocks and the kit inverters at the logic interface, with the core's output currents joined to the oscillator through the monitor |
| circuits/khot_top.spice | the level that joins the five blocks and the kit inverters at the logic interface, with the core's output currents on ports of their own so that a bench can read them; included by the benches, not a cell |
| rtl/khot_ctrl.sv | conversion control |
| flow/ | the OpenROAD flow of the control on sky130hd (configuration, constraints and the script that runs and times it) |
| benches/logic/ | the control's self-checking testbench, its reference model and the reset test, run by benches/logic/run.py |
| benches/model/*.sp | the model's block decks (core and monitor current over temperature, oscillator with the real core and its monitor phase, noise) |
| benches/*.sp | sign-off benches, one ngspice deck each |
| benches/blocks/*.sp | block benches, run with `make block-NAME CORNER=tt` |
| benches/cosim/khot_ctrl_cosim.sv | the control's wrapper for ngspice's d_cosim with Icarus Verilog |
| khotsense/ | the figures that the benches print (measure.py, post.py), the trim procedure (trim.py) and the model of 1,000 dies (model.py) |
| doc/datasheet.md | the datasheet |
| layout/ | gdstk scripts of the five analog blocks and the macro, their shared primitives, and the Magic script that writes the macro's LEF |
| signoff/ | the locked limits, the sign-off configurations of the whole sensor and of the drawn cells, and the pending list |
| scripts/ | model headers of each corner, the gm/ID table sweep, the crossings run, the characterisation of the process points and the plots of the code, the trim error and the layout |
| tests/ | unit tests of the measurements and scripts, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| tables/ | gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt, generated by `make tables`, the stored typical curve of the one-point trim, generated by `make typical-curve`, and the monitor table and process curves of the one-point trim with the monitor, generated by `make characterise` |
| doc/design_review.rst | the cases found in review, their fixes and the runs that cover them |
| doc/crossings.md | the benches at the crossings of the ranges, generated by `make crossings` |
| doc/notes/ | one note for each design failure met, with its cause and fix |

## Set-up and use

The project needs the tools of this machine kind: ngspice 45 with d_cosim and its Icarus Verilog bridge, Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under FLOW_HOME, the SKY130A PDK under PDK_ROOT, Python 3.11 and `signoff`. `signoff` is the project's sign-off tool, which checks the layouts and judges every figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. The Python packages (gdstk among them) are pinned in requirements.txt and installed by the commands below.

On a fresh machine, one command runs a conversion at the typical corner and prints the code n and the conversion time (with the other figures of the convert bench):

    make convert

It builds the layouts, the stored curve and the control first and then simulates the whole circuit on one core from enable until done rises after the conversion (about 0.58 ms at tt), which took under 3 minutes on this machine with other runs beside it.

One command builds everything, runs the unit tests, runs `signoff run` on each configuration in signoff/ and prints the pending list:

    make check

CI runs `.ci/run`, which installs the system packages and then calls `make check`. On this machine's 8 cores a run of .ci/run on a clean clone took 36 minutes (2026-12-23, commit 00b36a0), six over CI's aim of 30 minutes, and spent 220 CPU-minutes. In that run the sign-off of khotsense took 32 minutes: 28 for its rows and 4 for its four planted faults, of which the monitor's reruns the light table bench. Most of its rows' time goes to the whole-circuit conversions (16 runs of up to 5 minutes, normal and monitor conversions, at ff_hot the longest), the headroom bench (30 mismatch samples at ss_cold and 30 at ff_hot), the model (three corners, each with 30 core samples and 20 oscillator seeds) and the bow bench (seven temperatures at each corner). The benches have not been made faster since the monitor was added, and the larger timing capacitor lengthened every transient by about a fifth, so the run is over its aim. The four layout configurations take under a minute each. Outside CI, `make crossings` runs the benches at the crossings of the ranges (14 minutes with 7 jobs on 8 cores), `make plots` and `make layout-plot` remake the plots, `make characterise` remakes the monitor table and process curves (15 process points of the model's curve and monitor, about 12 minutes with 3 jobs), `python3 -m khotsense.trim` reads codes after a trim (see the datasheet), and `make block-NAME CORNER=tt` runs one block bench.

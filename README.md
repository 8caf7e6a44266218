# khotsense

khotsense is an on-die temperature sensor for SKY130 built for a wireless sensor node that runs from an RF energy harvester and a small rechargeable cell. It converts die temperature into a count N = W x IPTAT/ICTAT using only MOS devices in subthreshold, on a supply of 1.1 to 1.5 V and under 3 uW. A PTAT beta multiplier and a CTAT VGS/R loop make the two currents, long-channel PMOS mirrors copy them out, and one relaxation oscillator turns each current into a period. The conversion control counts clocks over W CTAT periods and then counts PTAT periods over the same clocks, so the clock, the timing capacitor, the comparator threshold and the resistor sheet value cancel to first order. A two-point trim of 1/N = a/T + b at 10 and 60 degC gives the temperature.

```
+------------------------------- khot_analog, drawn macro, 527.9 x 374.4 um -------------------------------+
|                                                                                                          |
|  +----------------- khot_core ------------------+   +------- khot_timing -------+   +--- khot_comp ---+  |
|  | PTAT beta multiplier ---- iptat -------------+---| steering (sel) --> ramp --+---| inp             |  |
|  | CTAT VGS/R loop --------- ictat -------------+---| cap_mim_m3_1 ramp         |   |                 |  |
|  |                          ith ----------------+---| res_high_po --> vth ------+---| inn         out |  |
|  | khot_startup             ibias --------------+---+---------------------------+---| ibias        |  |  |
|  +----------------------------------------------+   | reset (cmp, run) <--------+---+-- cmp <------+  |  |
|                                                     | osc buffer --> osc -+     |   +-----------------+  |
|                                                     +---------------------|-----+                        |
|  kit inverters sky130_fd_sc_hd__inv_1 on vddd: enable, sel_in, run_in in; osc_out out                    |
+---^--------^--------^-----------------------------------------------------|------------------------------+
    |        |        |                                                     |
  enable   sel_in   run_in                                               osc_out
    |        |        |                                                     |
 clk, start, window --> khot_ctrl (SystemVerilog, routed on sky130_fd_sc_hd) <+
                        n[9:0], done; sel and run drive sel_in and run_in
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the design, the ports, the conversion sequence, the trim procedure and every figure with its source. The sensing core and its start-up are drawn, and every transistor figure holds their extracted layouts, with the comparator, the timing block and the kit inverters at the logic interface simulated from their schematics. The figures below come from `signoff run signoff/khotsense.toml` (through `make signoff`, as CI runs it) on the present design. The corners are tt (tt, 1.2 V, 27 degC), ss_cold (ss, 1.1 V, 0 degC, res and cap low) and ff_hot (ff, 1.5 V, 70 degC, res and cap high), and every limit is the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| trim_error, after the two-point trim, 1,000 dies, W = 256, 1.2 V (degC, 3 sigma) | at most 3.0 | 0.99 | 1.12 | 0.96 | model |
| trim_error_one_point, stretch (degC, 3 sigma) | at most 3.0 | 1.82 | 1.80 | 1.97 | model |
| agreement, model code less transistor code, W = 32 (LSB) | -1 to 1 | +0.21 | | | model and extracted |
| function, code against 32 x IPTAT/ICTAT of the converting core (LSB) | -2 to 2 | -1.25 | -0.21 | -0.37 | extracted |
| conversion time, W = 32 (ms) | at most 0.6 | 0.358 | 0.262 | 0.477 | extracted |
| analog power during conversion (uW) | at most 3 (stretch 2) | 1.46 | | | extracted |
| residual of the two-point fit, before quantization (degC) | at most 2.0 | 0.51 | 0.40 | 0.63 | extracted |
| resolution, W = 256 (degC/LSB) | at most 0.8 | 0.53 | 0.62 | 0.45 | extracted |
| start-up from a 100 us ramp, every corner / 30 samples at ss_cold (us) | at most 200 | 133.4 | 155.9 / 160.0 | 137.0 | extracted |
| logic bench failures / unknown bits after reset | 0 | 0 / 0 | | | RTL in Icarus |
| setup / hold slack, slow and fast Liberty, 5% derate (ns); routing, antenna and placement violations | at least 0; 0 | 6.19 / 0.25; 0 | | | OpenROAD flow |

Every binding row is met, and signoff/pending, which CI prints after every run, holds no row. The project's stretch row on the spread of IPTAT/ICTAT (sigma/mean at most 0.02 over 30 samples) is missed at 0.030. Larger mirror and beta multiplier units brought it to 2.1% but cost the start-up its margin and the PTAT loop its damping (the design note on the ratio spread's sizing), so the core keeps its first sizes, and the trim absorbs the spread, which acts almost as a pure gain.

The benches were also run at ten crossings of the ranges that the locked corners do not cover. `make crossings` runs them outside CI and writes doc/crossings.md. In the last run every binding row held at every crossing. That run predates the change of ctat_warm that discards stale edges, which does not act in a single conversion after the settle wait.

## Layout

khot_core and khot_startup are drawn by short gdstk scripts (layout/khot_core.py and layout/khot_startup.py, with the shared device and strap primitives in layout/devices.py). Each script reads the devices of its block from the schematic and stops if one has no place. `make layout` writes the GDS files under build/layout, which are never committed. In khot_core the 37 mirror units share one common-centroid array inside a ring of dummies, the beta multiplier's 2 and 24 units form a common-centroid array with dummies beside the CTAT sensor and follower units, and the 10 PTAT and 40 CTAT res_high_po segments are interdigitated in one array with a dummy at each end. Every port is labelled on met3 in the top cell.

| Cell | Size (um) | DRC (Magic full, KLayout deck) | LVS | Extracted wiring |
|---|---|---|---|---|
| khot_core | 186.9 x 146.9 | no violation | 143 devices and 16 ports match | 1654 fF |
| khot_startup | 56.1 x 36.0 | no violation | 27 devices and 10 ports match | 195 fF |

signoff/khot_core.toml (kind analog) holds both cells and the residual row on their extracted netlists, 0.51, 0.40 and 0.63 degC at tt, ss_cold and ff_hot. The figures of this table are from `signoff run signoff/khot_core.toml` (through `make signoff`). In signoff/khotsense.toml both cells carry their layout keys, so every bench that holds them simulates their extraction. A planted layout fault (a mirror unit without its gate contact) must fail LVS.

![Layout of khot_core](doc/plots/khot_core_layout.png)

## Design files

| Path | Contents |
|---|---|
| circuits/khot_core.spice | PTAT beta multiplier, CTAT loop, output mirrors, power-down |
| circuits/khot_startup.spice | diode-chain start-up with one injection and one release path for each loop |
| circuits/khot_comp.spice | two-stage continuous-time comparator with hysteresis |
| circuits/khot_timing.spice | timing capacitor, reset, steering and dump switches, threshold resistor, output buffer |
| circuits/khot_top.spice | the level that joins the four blocks and the kit inverters at the logic interface, with the core's output currents on ports of their own so that a bench can read them; included by the benches, not a cell |
| rtl/khot_ctrl.sv | conversion control |
| flow/ | the OpenROAD flow of the control on sky130hd (configuration, constraints and the script that runs and times it) |
| benches/logic/ | the control's self-checking testbench, its reference model and the reset test, run by benches/logic/run.py |
| benches/model/*.sp | the model's block decks (core over temperature, oscillator with the real core, noise) |
| benches/*.sp | sign-off benches, one ngspice deck each |
| benches/blocks/*.sp | block benches, run with `make block-NAME CORNER=tt` |
| benches/cosim/khot_ctrl_cosim.sv | the control's wrapper for ngspice's d_cosim with Icarus Verilog |
| khotsense/ | the figures that the benches print (measure.py, post.py), the trim procedure (trim.py) and the model of 1,000 dies (model.py) |
| doc/datasheet.md | the datasheet |
| layout/ | gdstk scripts of khot_core and khot_startup and their shared primitives |
| signoff/ | the locked limits, the sign-off configurations of the whole sensor and of the drawn cells, and the pending list |
| scripts/ | model headers of each corner, the gm/ID table sweep, the crossings run and the plots of the code, the trim error and the layout |
| tests/ | unit tests of the measurements and scripts, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| tables/ | gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt, generated by `make tables` |
| doc/design_review.rst | the cases found in review, their fixes and the runs that cover them |
| doc/crossings.md | the benches at the crossings of the ranges, generated by `make crossings` |
| doc/notes/ | one note for each design failure met, with its cause and fix |

## Set-up and use

The project needs the tools of this machine kind: ngspice 45 with d_cosim and its Icarus Verilog bridge, Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under FLOW_HOME, the SKY130A PDK under PDK_ROOT, Python 3.11 and `signoff`. `signoff` is the project's sign-off tool, which checks the layouts and judges every figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. The Python packages (gdstk among them) are pinned in requirements.txt and installed by the commands below.

On a fresh machine, one command runs a conversion at the typical corner and prints the code n and the conversion time (with the other figures of the convert bench):

    make convert

It builds the layouts and the control first and then simulates about 1 ms of the whole circuit on one core, which took 5.5 minutes on this machine (8 cores, most of them busy with other runs).

One command builds everything, runs the unit tests, runs `signoff run` on each configuration in signoff/ and prints the pending list:

    make check

CI runs `.ci/run`, which installs the system packages and then calls `make check`. The sign-off of khotsense runs the model at three corners and the control's flow (about 5 minutes each) beside the transistor benches. Outside CI, `make crossings` runs the benches at the crossings of the ranges (about 6 minutes on 8 cores), `make plots` and `make layout-plot` remake the plots, `python3 -m khotsense.trim` reads codes after a trim (see the datasheet), and `make block-NAME CORNER=tt` runs one block bench.

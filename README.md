# khotsense

khotsense is an on-die temperature sensor for SKY130 built for a wireless sensor node that runs from an RF energy harvester and a small rechargeable cell. It converts die temperature into a count N = W x IPTAT/ICTAT using only MOS devices in subthreshold, on a supply of 1.1 to 1.5 V and under 3 uW. A PTAT beta multiplier and a CTAT VGS/R loop make the two currents, long-channel PMOS mirrors copy them out, and one relaxation oscillator turns each current into a period. The conversion control counts clocks over W CTAT periods and then counts PTAT periods over the same clocks, so the clock, the timing capacitor, the comparator threshold and the resistor sheet value cancel to first order. A two-point trim of 1/N = a/T + b at 10 and 60 degC gives the temperature.

```
            +----------------------- khot_core ------------------------+
            |  PTAT beta multiplier -- ptat_gate --+-- iptat --------+ |
 enable --> |  CTAT VGS/R loop ------- ctat_gate --+-- ictat ------+ | |
            |                                      +-- ith ----+   | | |
            |  khot_startup (diode chain, release) +-- ibias -+|   | | |
            +---------------------------------------------------||--|-|-+
                                                                ||  | |
            +---------- khot_timing ---------------------------+||  | |
            |  res_high_po threshold <------------- ith -------+|   | |
            |  steering (sel) <----------------- ictat, iptat --+---+-+
            |  cap_mim_m3_1 ramp, reset (cmp, run)              |
            |  output buffer ---> osc                           |
            +---------^------------ramp, vth---------------------+
                      |  cmp          |
                  khot_comp <---------+ (ibias)
                                                   osc
 clk, start, window --> khot_ctrl (SystemVerilog) <---- ; sel, run ----> khot_timing
                        n[9:0], done
```

## Results

The sensing core and its start-up are drawn (see Layout below), and every figure of them is taken from their extracted layouts. The comparator, the timing block and the kit inverters at the logic interface are simulated from their schematics, with junction areas and estimated wire loads. The figures below were made by `signoff run signoff/khotsense.toml` (through `make signoff`, as CI runs it) on the present design, with its mismatch samples. The corners are those of the specification: tt (tt, 1.2 V, 27 degC), ss_cold (ss, 1.1 V, 0 degC, res and cap low) and ff_hot (ff, 1.5 V, 70 degC, res and cap high). The limits are the specification's, and rows marked as the project's own are not in the specification.

| Row (the specification's limit) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, function_corners: code against 32 x IPTAT/ICTAT of the converting core, each current averaged over its own phase (LSB) | -2 to 2 | -1.25 (n = 36) | -0.21 (n = 27) | -0.37 (n = 65) |
| function_samples, the same over 5 mismatch samples, the project's own (LSB) | -2 to 2 | -0.96 to -0.46 | | |
| conversion_time, 32-period window, start to done (ms) | at most 0.6 | 0.358 | 0.262 | 0.477 |
| conversion_time_samples, 5 mismatch samples, the project's own (ms) | at most 0.6 | | | 0.419 to 0.566 |
| power, analog supply during conversion (uW) | at most 3 (stretch 2) | 1.46 | 1.50 | 1.83 |
| residual of the two-point fit over 0 to 70 degC at 1.2 V, before quantization (degC) | at most 2.0 | 0.51 | 0.40 | 0.63 |
| residual_samples, 30 mismatch samples, the project's own (degC) | at most 2.0 | 0.43 to 0.61 | | |
| resolution with the 256-period window (degC/LSB) | at most 0.8 | 0.53 | 0.62 | 0.45 |
| resolution_samples, 30 mismatch samples, the project's own (degC/LSB) | at most 0.8 | 0.50 to 0.55 | | |
| ratio_spread, sigma/mean of IPTAT/ICTAT at 27 degC over 30 samples, the project's own stretch row | at most 0.02 | 0.030 (missed) | | |
| supply_shift from 1.1 to 1.5 V (degC) | at most 3.0, judged at tt | 0.85 | | |
| startup, both loops settled and the start-up released, from the start of a 100 us ramp, 30 mismatch samples (us) | at most 200, judged at ss_cold | | 149.2 to 160.0 | |
| startup_corners (us) | at most 200 | 133.4 | 155.9 | 137.0 |
| startup_release, release_corners, released start-up current as a share of IPTAT (%) | at most 1 | 0.157 | 0.123 | 0.219 |
| release_samples, 30 mismatch samples, the project's own (%) | at most 1 | | 0.111 to 0.135 | |
| stability_ptat, stability_ctat, overshoot after a current step (%) | at most 20 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| restart after enable on a steady supply, the project's own (us) | at most 200 | 42.8 | 55.1 | 64.6 |
| powerdown, analog current with enable low, the project's own (nA) | at most 10 | 0.13 | 0.10 | 2.70 |

Power at ss_cold and ff_hot is printed by the convert bench but judged only at tt, as the specification sets it. The code error includes the truncation of the count, which alone lies between 0 and -1 LSB. The start-up figure counts a loop as settled only once both loop currents hold within 2% of their final values and the start-up current has fallen under 1% of the PTAT loop. The rows of the model (trim_error, trim_error_one_point, agreement), of the logic (logic_bench, logic_reset) and of the flow (flow_setup, flow_hold, flow_route) have no bench yet.

The ratio spread misses the 2% aim that a one-point trim would need. Larger mirror and beta multiplier units brought it to 2.1%, but cost the start-up its margin and the PTAT loop its damping, so the core keeps its first sizes. The comparator's input offset of about 15 mV moves the ramp threshold, and so the conversion time of a mismatched die, by up to 8% at ff_hot. The timing capacitor is sized so that the 5 mismatch samples of the project's row conversion_time_samples also convert within 0.6 ms there.

![Code against temperature](doc/plots/code_vs_temperature.png)

The plot shows N = 256 x IPTAT/ICTAT of the sensing core at 1.2 V over 0 to 70 degC at each corner, from the core_temp bench on the extracted core and start-up. It is generated by `make plots` (scripts/plot_curves.py), which reruns that bench first.

The benches were also run at ten crossings of the ranges that the locked corners do not cover (a slow process at 1.5 V, a fast one at 1.1 V, passives against the transistors, and the skewed processes). `make crossings` runs them outside CI and writes doc/crossings.md, which records every figure and bar. In the last run every binding row held at every crossing, and the power stretch figure, which the specification sets at tt alone, was over 2 uW at ff, 1.5 V, 70 degC with res and cap low. The least margins were a code error of -1.32 LSB and a conversion time of 0.479 ms at ff, 1.1 V, 70 degC with res and cap high, and a start-up of 173.6 us at ff, 1.1 V, 0 degC.

Rows that are not met or whose part is not built yet are listed in signoff/pending, which CI prints after every run.

## Layout

khot_core and khot_startup are drawn by short gdstk scripts (layout/khot_core.py and layout/khot_startup.py, with the shared device and strap primitives in layout/devices.py). Each script reads the devices of its block from the schematic and stops if one has no place. `make layout` writes the GDS files under build/layout, which are never committed. In khot_core the 37 mirror units share one common-centroid array inside a ring of dummies, the beta multiplier's 2 and 24 units form a common-centroid array with dummies beside the CTAT sensor and follower units, and the 10 PTAT and 40 CTAT res_high_po segments are interdigitated in one array with a dummy at each end. Every port is labelled on met3 in the top cell.

| Cell | Size (um) | DRC (Magic full, KLayout deck) | LVS | Extracted wiring |
|---|---|---|---|---|
| khot_core | 186.9 x 146.9 | no violation | 143 devices and 16 ports match | 1654 fF |
| khot_startup | 56.1 x 36.0 | no violation | 27 devices and 10 ports match | 195 fF |

signoff/khot_core.toml (kind analog) holds both cells and the residual row on their extracted netlists, 0.51, 0.40 and 0.63 degC at tt, ss_cold and ff_hot. The figures of this table are from `signoff run signoff/khot_core.toml` (through `make signoff`). In signoff/khotsense.toml both cells carry their layout keys, so every bench that holds them simulates their extraction. A planted layout fault (a mirror unit without its gate contact) must fail LVS.

![Layout of khot_core](doc/plots/khot_core_layout.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.5 V, one supply for the analog blocks and the logic |
| clk | in | 1 MHz clock |
| enable | in | high runs the sensor; low powers down every analog block and resets the logic. It must be low while the supply ramps. |
| start | in | a rising edge requests one conversion |
| window | in | 0 selects 32 periods, 1 selects 256; sampled when a conversion is accepted |
| n[9:0] | out | result, loaded at the end of a conversion; 0 marks a timed-out or saturated conversion |
| done | out | low in reset and during the settle wait; rises when the sensor is ready, falls when a start is accepted, rises again when n is loaded |

After enable rises the control waits 256 clocks for both loops to settle. A start raised during that wait begins its conversion when the wait ends, and done first rises when that conversion loads n.

## Design files

| Path | Contents |
|---|---|
| circuits/khot_core.spice | PTAT beta multiplier, CTAT loop, output mirrors, power-down |
| circuits/khot_startup.spice | diode-chain start-up with one injection and one release path for each loop |
| circuits/khot_comp.spice | two-stage continuous-time comparator with hysteresis |
| circuits/khot_timing.spice | timing capacitor, reset, steering and dump switches, threshold resistor, output buffer |
| circuits/khot_top.spice | the level that joins the four blocks and the kit inverters at the logic interface, with the core's output currents on ports of their own so that a bench can read them; included by the benches, not a cell |
| rtl/khot_ctrl.sv | conversion control |
| benches/*.sp | sign-off benches, one ngspice deck each |
| benches/blocks/*.sp | block benches, run with `make block-NAME CORNER=tt` |
| benches/cosim/khot_ctrl_cosim.sv | the control's wrapper for ngspice's d_cosim with Icarus Verilog |
| khotsense/ | the figures that the benches print (measure.py) and the command that prints them (post.py) |
| layout/ | gdstk scripts of khot_core and khot_startup and their shared primitives |
| signoff/ | the locked limits, the sign-off configurations of the whole sensor and of the drawn cells, and the pending list |
| scripts/ | model headers of each corner, the gm/ID table sweep, the crossings run and the plots of the code and the layout |
| tests/ | unit tests of the measurements and scripts, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| tables/ | gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt, generated by `make tables` |
| doc/design_review.rst | the cases found in review, their fixes and the runs that cover them |
| doc/crossings.md | the benches at the crossings of the ranges, generated by `make crossings` |
| doc/notes/ | one note for each design failure met, with its cause and fix |

## Set-up and use

The project needs the tools of this machine kind: ngspice 45 with d_cosim and its Icarus Verilog bridge, Icarus Verilog 13, Magic, Netgen and KLayout, the SKY130A PDK under PDK_ROOT, Python 3.11 and `signoff`. `signoff` is the project's sign-off tool, which checks the layouts and judges every figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. The Python packages (gdstk among them) are pinned in requirements.txt and installed by the commands below.

On a fresh machine, one command runs a conversion at the typical corner and prints the code n and the conversion time (with the other figures of the convert bench):

    make convert

It builds the layouts and the control first and then simulates about 1 ms of the whole circuit on one core, which took 5.5 minutes on this machine (8 cores, most of them busy with other runs).

One command builds everything, runs the unit tests, runs `signoff run` on each configuration in signoff/ and prints the pending list:

    make check

CI runs `.ci/run`, which installs the system packages and then calls `make check`. Outside CI, `make crossings` runs the benches at the crossings of the ranges (about 6 minutes on 8 cores), `make plots` and `make layout-plot` remake the plots, and `make block-NAME CORNER=tt` runs one block bench.

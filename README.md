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

Each figure below comes from the schematic, because no layout is drawn yet. The corners are those of the specification: tt (tt, 1.2 V, 27 degC), ss_cold (ss, 1.1 V, 0 degC, res and cap low) and ff_hot (ff, 1.5 V, 70 degC, res and cap high). The limits are the specification's.

| Row (the specification's limit) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, function_corners: code against 32 x IPTAT/ICTAT of a reference core at DC (LSB) | -2 to 2 | -0.25 (n = 37) | -0.23 (n = 27) | -0.36 (n = 65) |
| conversion_time, 32-period window, start to done (ms) | at most 0.6 | 0.398 | 0.384 | 0.533 |
| power, analog supply during conversion (uW) | at most 3 (stretch 2) | 1.19 | 1.23 | 1.41 |
| residual of the two-point fit over 0 to 70 degC at 1.2 V, before quantization (degC) | at most 2.0 | 0.51 | 0.40 | 0.63 |
| resolution with the 256-period window (degC/LSB) | at most 0.8 | 0.53 | 0.62 | 0.45 |
| supply_shift from 1.1 to 1.5 V (degC) | at most 3.0, judged at tt | 0.85 | | |
| startup, both loops settled from a 100 us ramp, 30 mismatch samples (us) | at most 200, judged at ss_cold | | 127.0 to 131.5 | |
| startup_corners (us) | at most 200 | 107.8 | 129.0 | 110.7 |
| startup_release, released start-up current as a share of IPTAT (%) | at most 1, judged at ff_hot | | | 0.058 |
| stability_ptat, stability_ctat, overshoot after a current step (%) | at most 20 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| restart after enable on a steady supply (us), the project's own row | at most 200 | 18.9 | 36.7 | 36.3 |
| powerdown, analog current with enable low (nA), the project's own row | at most 10 | 0.21 | 0.64 | 1.76 |

Power at ss_cold and ff_hot is printed by the convert bench but judged only at tt, as the specification sets it. The figures were made by `signoff sim signoff/khotsense.toml BENCH` for each of the benches convert, core_temp, core_supply, startup and loops over all three corners, with junction areas and estimated wire loads on every block. CI's `signoff run signoff/khotsense.toml` runs the same decks and judges the same rows. The rows of the model (trim_error, trim_error_one_point, agreement), of the logic (logic_bench, logic_reset) and of the flow (flow_setup, flow_hold, flow_route) have no bench yet.

Rows that are not met or whose part is not built yet are listed in signoff/pending, which CI prints after every run.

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
| circuits/khot_top.spice | the level that joins the four blocks and the kit inverters at the logic interface; included by the benches, not a cell |
| rtl/khot_ctrl.sv | conversion control |
| benches/*.sp | sign-off benches, one ngspice deck each |
| benches/blocks/*.sp | block benches, run with `make block-NAME CORNER=tt` |
| benches/cosim/khot_ctrl_cosim.sv | the control's wrapper for ngspice's d_cosim with Icarus Verilog |
| khotsense/ | the figures that the benches print (measure.py) and the command that prints them (post.py) |
| scripts/ | model headers of each corner and the gm/ID table sweep |
| tables/ | gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt, generated by `make tables` |
| doc/design_review.rst | the cases found in review, their fixes and the runs that cover them |
| doc/notes/ | one note for each design failure met, with its cause and fix |

## Set-up and use

The project needs the tools of this machine kind: ngspice 45 with d_cosim and its Icarus Verilog bridge, Icarus Verilog 13, the SKY130A PDK under PDK_ROOT, Python 3.11 and `signoff`. `signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. The Python packages are pinned in requirements.txt and installed by the commands below.

On a fresh machine, one command runs a conversion at the typical corner and prints the code n and the conversion time (with the other figures of the convert bench):

    make convert

and one command builds everything, runs the unit tests, runs `signoff run` on each configuration in signoff/ and prints the pending list:

    make check

CI runs `.ci/run`, which installs the system packages and then calls `make check`.

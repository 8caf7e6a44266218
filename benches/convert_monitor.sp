* khotsense whole-circuit monitor conversion, 32-period window, against the core's CTAT current and the monitor current

.include $ROOT/circuits/khot_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_enable=2u t_start=270u
.csparam t_start = {t_start}

* supplies: analog blocks, logic and interface
vanalog vdda 0 {vdd}
vlogic vddd 0 {vdd}

* bench inputs through 10 kohm, 2 ns edges
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
vstart start_source 0 pwl(0 0 {t_start} 0 {t_start+2n} {vdd} {t_start+20u} {vdd} {t_start+20u+2n} 0)
vwindow window_source 0 0
vmonitor monitor_source 0 {vdd}
rclk clk_source clk 10k
renable enable_source enable 10k
rstart start_source start 10k
rwindow window_source window 10k
rmonitor monitor_source monitor 10k

* kit inverters into the logic
xclk_b clk 0 0 vddd vddd clk_b sky130_fd_sc_hd__inv_1
xclk_l clk_b 0 0 vddd vddd clk_l sky130_fd_sc_hd__inv_1
xenable_b enable 0 0 vddd vddd enable_b sky130_fd_sc_hd__inv_1
xenable_l enable_b 0 0 vddd vddd enable_l sky130_fd_sc_hd__inv_1
xstart_b start 0 0 vddd vddd start_b sky130_fd_sc_hd__inv_1
xstart_l start_b 0 0 vddd vddd start_l sky130_fd_sc_hd__inv_1
xwindow_b window 0 0 vddd vddd window_b sky130_fd_sc_hd__inv_1
xwindow_l window_b 0 0 vddd vddd window_l sky130_fd_sc_hd__inv_1
xmonitor_b monitor 0 0 vddd vddd monitor_b sky130_fd_sc_hd__inv_1
xmonitor_l monitor_b 0 0 vddd vddd monitor_l sky130_fd_sc_hd__inv_1

* conversion control in icarus
ato_logic [clk_l enable_l start_l window_l monitor_l osc_out] [dclk denable dstart dwindow dmonitor dosc] to_logic
* one threshold: an unknown state between two would reach the logic as an extra posedge
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
actrl [dclk denable dstart dwindow dmonitor dosc]
+ [dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 ddone dsel drun dmon] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/khot_ctrl.vvp"]
afrom_logic [dsel drun dmon ddone dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0]
+ [sel_in run_in mon_in done n9 n8 n7 n6 n5 n4 n3 n2 n1 n0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* outputs loaded by kit inverters
xdone_load done 0 0 vddd vddd done_b sky130_fd_sc_hd__inv_1

* the sensor, its output currents and the current steered into the second phase read on their way to the oscillator
xtop vdda vddd 0 enable sel_in run_in mon_in osc_out ptat_return ctat_return iptat_core ictat_core iptat ictat
+ steered_monitor steered khot_top
vptat_return ptat_return 0 0
vctat_return ctat_return 0 0
viptat iptat_core iptat 0
victat ictat_core ictat 0
vsteered steered_monitor steered 0

.options method=gear

.control
set num_threads=1
save i(vanalog) vddd start done sel_in run_in mon_in osc_out n9 n8 n7 n6 n5 n4 n3 n2 n1 n0
+ i(viptat) i(victat) i(vsteered) i(vptat_return) i(vctat_return)
* the run ends once done is high again, 10 us after start has lowered it, with the code held on the outputs
let stop_level = 0.9*@vanalog[dc]
let t_armed = t_start + 10e-6
stop when time > $&t_armed when v(done) > $&stop_level
tran 100n 1.05m 0 50n

let ianalog = -i(vanalog)
let iptat = i(viptat)
let ictat = i(victat)
let isteered = i(vsteered)
set wr_singlescale
set wr_vecnames
wrdata convert_monitor.dat ianalog start done sel_in run_in mon_in iptat ictat isteered osc_out

* code held on the outputs at the end of the run
let last = length(time) - 1
let supply = vddd[last]
let half = supply / 2
let n = 512*(n9[last] gt half) + 256*(n8[last] gt half) + 128*(n7[last] gt half)
+ + 64*(n6[last] gt half) + 32*(n5[last] gt half) + 16*(n4[last] gt half)
+ + 8*(n3[last] gt half) + 4*(n2[last] gt half) + 2*(n1[last] gt half) + (n0[last] gt half)

* loop currents over the conversion
let t_end = time[last]
meas tran ptat_loop avg i(vptat_return) from=300u to=$&t_end
meas tran ctat_loop avg i(vctat_return) from=300u to=$&t_end

echo "vdd $&supply" > convert_monitor.events
echo "window 32" >> convert_monitor.events
echo "n $&n" >> convert_monitor.events

let ptat_loop_na = ptat_loop * 1e9
let ctat_loop_na = ctat_loop * 1e9
echo "ptat_loop_na = $&ptat_loop_na"
echo "ctat_loop_na = $&ctat_loop_na"
.endc
.end

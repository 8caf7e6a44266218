* khot_core start-up from a supply ramp and after enable, loaded by khot_timing and khot_comp

.param ramp=100u low=260u high=360u stop=580u

* supplies: analog blocks, start-up alone, logic load
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vstartup vdd_startup 0 pwl(0 0 {ramp} {vdd})
vlogic vdd_logic 0 pwl(0 0 {ramp} {vdd})

* enable follows the supply, then low for 100 us (the gate nets take tens of microseconds to reach the rail) and high again
* each window is longer than the 200 us allowed, so a loop that never settles reads as a miss
ven en_source 0 pwl(0 0 {ramp} {vdd} {low} {vdd} {low+5n} 0 {high} 0 {high+5n} {vdd})
venb en_b_source 0 pwl(0 0 {low} 0 {low+5n} {vdd} {high} {vdd} {high+5n} 0)
ren en_source en 10k
renb en_b_source en_b 10k

* sel and run held low, their complements high
vlow low_source 0 0
vhigh high_source 0 pwl(0 0 {ramp} {vdd})
rsel low_source sel 10k
rrun low_source run 10k
rsel_b high_source sel_b 10k
rrun_b high_source run_b 10k

xdut vdd 0 en en_b iptat ictat ith ibias ptat_gate ctat_gate ptat_drive ctat_drive ptat_bias ctat_bias ptat_return ctat_return khot_core
xstart vdd_startup 0 en en_b ptat_gate ctat_gate ptat_drive ctat_drive ptat_bias ctat_bias khot_startup
vptat_return ptat_return 0 0
vctat_return ctat_return 0 0

xtiming vdd 0 en en_b iptat ictat ith sel sel_b run run_b cmp ramp vth osc khot_timing
xcomp vdd 0 en en_b ramp vth ibias cmp khot_comp
xosc_load osc 0 0 vdd_logic vdd_logic osc_b sky130_fd_sc_hd__inv_1

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options method=gear

.control
set num_threads=1
save i(vptat_return) i(vctat_return) i(vstartup) i(vsupply)
tran 50n 580u 0 200n
let ptat_loop = i(vptat_return)
let ctat_loop = i(vctat_return)
let istartup = -i(vstartup)
let ianalog = -i(vsupply) - i(vstartup)
set wr_singlescale
set wr_vecnames
wrdata startup.dat ptat_loop ctat_loop istartup ianalog
echo "ramp_start_s 0" > startup.events
echo "ramp_end_s 100e-6" >> startup.events
echo "enable_low_s 260e-6" >> startup.events
echo "enable_high_s 360e-6" >> startup.events
echo "end_s 580e-6" >> startup.events
.endc
.end

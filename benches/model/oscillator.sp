* oscillator periods and dead time of each phase with the real core, for the model
* t_switch, t_stop and monitor come from the model; with monitor = 1 the second phase is the monitor's

vdd vdd 0 {vdd}
vlog vlog 0 {vdd}

* enable high from the start, so the operating point holds the running loops
ven en_s 0 {vdd}
venb en_bs 0 0
ren en_s en 10k
renb en_bs en_b 10k

* control through 10 kohm with 3 ns edges, ptat phase from t_switch with run low for 4 us
vsel sel_s 0 pwl(0 0 {t_switch} 0 {t_switch+3n} {vdd})
vselb selb_s 0 pwl(0 {vdd} {t_switch} {vdd} {t_switch+3n} 0)
vrun run_s 0 pwl(0 0 2u 0 2.003u {vdd} {t_switch} {vdd} {t_switch+3n} 0 {t_switch+4u} 0 {t_switch+4.003u} {vdd})
vrunb runb_s 0 pwl(0 {vdd} 2u {vdd} 2.003u 0 {t_switch} 0 {t_switch+3n} {vdd} {t_switch+4u} {vdd} {t_switch+4.003u} 0)
rsel sel_s sel 10k
rselb selb_s sel_b 10k
rrun run_s run 10k
rrunb runb_s run_b 10k

* mon rises with sel in a monitor run and stays low otherwise
vmon mon_s 0 pwl(0 0 {t_switch} 0 {t_switch+3n} {monitor*vdd})
vmonb monb_s 0 pwl(0 {vdd} {t_switch} {vdd} {t_switch+3n} {vdd-monitor*vdd})
rmon mon_s mon 10k
rmonb monb_s mon_b 10k

* core and start-up, each output current read on its way to the oscillator
xcore vdd 0 en en_b iptat_core ictat_core ith ibias ptat_gate ctat_gate ptat_drive ctat_drive
+ ptat_bias ctat_bias ptat_return ctat_return khot_core
xstartup vdd 0 en en_b ptat_gate ctat_gate ptat_drive ctat_drive ptat_bias ctat_bias khot_startup
vptat_return ptat_return 0 0
vctat_return ctat_return 0 0
viptat iptat_core iptat 0
victat ictat_core ictat 0

* process monitor in both current paths, as in the top level
xmon vdd 0 mon mon_b iptat ictat steered ictat_steered khot_monitor

xcomp vdd 0 en en_b ramp vth ibias cmp khot_comp
xtim vdd 0 en en_b steered ictat_steered ith sel sel_b run run_b cmp ramp vth osc khot_timing
xload osc 0 0 vlog vlog oscb sky130_fd_sc_hd__inv_1

.csparam vdd = {vdd}
.csparam t_switch = {t_switch}
.csparam t_stop = {t_stop}
.csparam monitor = {monitor}

.options method=gear

.control
set num_threads=1
save v(osc) v(cmp) v(ramp) v(vth) v(xtim.rst) i(vptat_return) i(vctat_return)
tran 2n $&t_stop 0 10n
let half = 0.5*vdd
let t_ptat_start = t_switch + 4u

* periods, osc rising to osc rising, the first of each phase skipped
meas tran tc1 when v(osc)=half rise=2 td=2u
meas tran tc4 when v(osc)=half rise=5 td=2u
meas tran tp1 when v(osc)=half rise=2 td=$&t_ptat_start
meas tran tp4 when v(osc)=half rise=5 td=$&t_ptat_start

* in the fourth period of each phase: the comparator trips, the reset holds the ramp until rst falls,
* and the ramp peak above vth holds the comparator's delay, offset and hysteresis
meas tran cc3 when v(cmp)=half rise=3 td=2u
meas tran cc when v(cmp)=half rise=4 td=2u
meas tran rc when v(xtim.rst)=half fall=1 td=$&cc
meas tran cp3 when v(cmp)=half rise=3 td=$&t_ptat_start
meas tran cp when v(cmp)=half rise=4 td=$&t_ptat_start
meas tran rp when v(xtim.rst)=half fall=1 td=$&cp
let from_c = cc3 + 100n
let to_c = cc + 100n
let from_p = cp3 + 100n
let to_p = cp + 100n
meas tran peak_c max v(ramp) from=$&from_c to=$&to_c
meas tran peak_p max v(ramp) from=$&from_p to=$&to_p
meas tran vh find v(vth) at=$&cc
meas tran vh_p find v(vth) at=$&cp

* ramp left after each release, which shortens the next ramp
let tkc = rc + 5n
let tkp = rp + 5n
meas tran kick_ctat find v(ramp) at=$&tkc
meas tran kick_ptat find v(ramp) at=$&tkp

* both loops must run
meas tran ptat_loop min i(vptat_return) from=2u to=$&t_stop
meas tran ctat_loop min i(vctat_return) from=2u to=$&t_stop

let period_ctat = (tc4 - tc1)/3
let period_ptat = (tp4 - tp1)/3
let dead_ctat = rc - cc
let dead_ptat = rp - cp
let trip_ctat = peak_c - vh
let trip_ptat = peak_p - vh_p
echo "period_ctat $&period_ctat" > oscillator.out
echo "period_ptat $&period_ptat" >> oscillator.out
echo "trip_ctat $&trip_ctat" >> oscillator.out
echo "trip_ptat $&trip_ptat" >> oscillator.out
echo "dead_ctat $&dead_ctat" >> oscillator.out
echo "dead_ptat $&dead_ptat" >> oscillator.out
echo "kick_ctat $&kick_ctat" >> oscillator.out
echo "kick_ptat $&kick_ptat" >> oscillator.out
echo "vh $&vh" >> oscillator.out
echo "ptat_loop $&ptat_loop" >> oscillator.out
echo "ctat_loop $&ctat_loop" >> oscillator.out
.endc
.end

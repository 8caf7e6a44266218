* comparator and timing block fed by ideal currents, for the model's oscillator mismatch
* cur_ptat, cur_ctat, cur_threshold, cur_bias, t_settle, t_switch and t_stop come from the model

vdd vdd 0 {vdd}
vlog vlog 0 {vdd}

ven en_s 0 {vdd}
venb en_bs 0 0
ren en_s en 10k
renb en_bs en_b 10k

* control as in the oscillator deck, with a shorter settle
vsel sel_s 0 pwl(0 0 {t_switch} 0 {t_switch+3n} {vdd})
vselb selb_s 0 pwl(0 {vdd} {t_switch} {vdd} {t_switch+3n} 0)
vrun run_s 0 pwl(0 0 {t_settle} 0 {t_settle+3n} {vdd} {t_switch} {vdd} {t_switch+3n} 0 {t_switch+t_settle} 0
+ {t_switch+t_settle+3n} {vdd})
vrunb runb_s 0 pwl(0 {vdd} {t_settle} {vdd} {t_settle+3n} 0 {t_switch} 0 {t_switch+3n} {vdd} {t_switch+t_settle}
+ {vdd} {t_switch+t_settle+3n} 0)
rsel sel_s sel 10k
rselb selb_s sel_b 10k
rrun run_s run 10k
rrunb runb_s run_b 10k

* the core's outputs as ideal sources, so that a mismatch seed lands on the comparator and timing block alone
iptat 0 iptat {cur_ptat}
ictat 0 ictat {cur_ctat}
ith 0 ith {cur_threshold}
ibias 0 ibias {cur_bias}

xcomp vdd 0 en en_b ramp vth ibias cmp khot_comp
xtim vdd 0 en en_b iptat ictat ith sel sel_b run run_b cmp ramp vth osc khot_timing
xload osc 0 0 vlog vlog oscb sky130_fd_sc_hd__inv_1

.csparam vdd = {vdd}
.csparam t_settle = {t_settle}
.csparam t_switch = {t_switch}
.csparam t_stop = {t_stop}

.options method=gear

.control
set num_threads=1
save v(osc) v(cmp) v(ramp) v(vth) v(xtim.rst)
tran 2n $&t_stop 0 10n
let half = 0.5*vdd
let t_ptat_start = t_switch + t_settle

* two periods of each phase, the first period skipped
meas tran tc1 when v(osc)=half rise=2 td=$&t_settle
meas tran tc3 when v(osc)=half rise=4 td=$&t_settle
meas tran tp1 when v(osc)=half rise=2 td=$&t_ptat_start
meas tran tp3 when v(osc)=half rise=4 td=$&t_ptat_start

* trip and reset in the third period of each phase
meas tran cc2 when v(cmp)=half rise=2 td=$&t_settle
meas tran cc when v(cmp)=half rise=3 td=$&t_settle
meas tran rc when v(xtim.rst)=half fall=1 td=$&cc
meas tran cp2 when v(cmp)=half rise=2 td=$&t_ptat_start
meas tran cp when v(cmp)=half rise=3 td=$&t_ptat_start
meas tran rp when v(xtim.rst)=half fall=1 td=$&cp
let from_c = cc2 + 100n
let to_c = cc + 100n
let from_p = cp2 + 100n
let to_p = cp + 100n
meas tran peak_c max v(ramp) from=$&from_c to=$&to_c
meas tran peak_p max v(ramp) from=$&from_p to=$&to_p
meas tran vh find v(vth) at=$&cc
meas tran vh_p find v(vth) at=$&cp

let period_ctat = (tc3 - tc1)/2
let period_ptat = (tp3 - tp1)/2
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
echo "vh $&vh" >> oscillator.out
.endc
.end

* khotsense oscillator, timing block and comparator fed with the core currents of each corner
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* core currents at each corner supply (1.1 ss_cold, 1.2 tt, 1.5 ff_hot), from the core at dc
.param cur_ctat = {vdd < 1.15 ? 131n : (vdd > 1.4 ? 48n : 87n)}
.param cur_ptat = {vdd < 1.15 ? 116n : (vdd > 1.4 ? 99n : 103n)}
.param cur_th = {vdd < 1.15 ? 143n : (vdd > 1.4 ? 58n : 100n)}
.param cur_bias = {vdd < 1.15 ? 77n : (vdd > 1.4 ? 66n : 69n)}
.csparam cur_ctat = {cur_ctat}
.csparam cur_ptat = {cur_ptat}

vdd vdd 0 {vdd}
vlog vlog 0 {vdd}
vsrc vsrc 0 {vdd}

* current sources stand in for the core's mirrors
ictat vsrc ictat {cur_ctat}
iptat vsrc iptat {cur_ptat}
ith vsrc ith {cur_th}
ibias vdd ibias {cur_bias}

* control through 10 kohm with 3 ns edges
* ctat from 2 us, sel rises at 50 us with run low for 4 us
ven en_s 0 {vdd}
venb en_bs 0 0
ren en_s en 10k
renb en_bs en_b 10k
vsel sel_s 0 pwl(0 0 50u 0 50.003u {vdd})
vselb selb_s 0 pwl(0 {vdd} 50u {vdd} 50.003u 0)
vrun run_s 0 pwl(0 0 2u 0 2.003u {vdd} 50u {vdd} 50.003u 0 54u 0 54.003u {vdd})
vrunb runb_s 0 pwl(0 {vdd} 2u {vdd} 2.003u 0 50u 0 50.003u {vdd} 54u {vdd} 54.003u 0)
rsel sel_s sel 10k
rselb selb_s sel_b 10k
rrun run_s run 10k
rrunb runb_s run_b 10k

xcomp vdd 0 en en_b ramp vth ibias cmp khot_comp
xtim vdd 0 en en_b iptat ictat ith sel sel_b run run_b cmp ramp vth osc khot_timing
xload osc 0 0 vlog vlog oscb sky130_fd_sc_hd__inv_1

.options method=gear

.control
set num_threads=1
save v(osc) v(ramp) v(vth) v(xtim.rst)
tran 1n 84u 0 1n
let half = 0.5*@vdd[dc]

* periods, osc rising to osc rising, the first of each phase skipped
meas tran tc1 when v(osc)=half rise=2 td=2u
meas tran tc4 when v(osc)=half rise=5 td=2u
meas tran tp1 when v(osc)=half rise=2 td=54u
meas tran tp4 when v(osc)=half rise=5 td=54u
let t_ctat = (tc4 - tc1)/3
let t_ptat = (tp4 - tp1)/3
let ratio_error_pct = 100*(t_ctat*cur_ctat/(t_ptat*cur_ptat) - 1)

* dead time, from the ramp crossing vth to the fall of rst, in the third period of each phase
* where the comparator trips below vth, the dead time starts at the ramp's peak
meas tran ac when v(ramp)=0.1 rise=3 td=2u
meas tran rc when v(xtim.rst)=half fall=1 td=$&ac
meas tran peak_c max v(ramp) from=$&ac to=$&rc
meas tran at_c max_at v(ramp) from=$&ac to=$&rc
meas tran vh_c find v(vth) at=$&at_c
if peak_c > vh_c
  meas tran xc when v(ramp)=v(vth) rise=1 td=$&ac
else
  let xc = at_c
end
meas tran ap when v(ramp)=0.1 rise=3 td=54u
meas tran rp when v(xtim.rst)=half fall=1 td=$&ap
meas tran peak_p max v(ramp) from=$&ap to=$&rp
meas tran at_p max_at v(ramp) from=$&ap to=$&rp
meas tran vh_p find v(vth) at=$&at_p
if peak_p > vh_p
  meas tran xp when v(ramp)=v(vth) rise=1 td=$&ap
else
  let xp = at_p
end
let dead_ctat_ns = 1e9*(rc - xc)
let dead_ptat_ns = 1e9*(rp - xp)
let dead_ctat_pct = 100*(rc - xc)/t_ctat
let dead_ptat_pct = 100*(rp - xp)/t_ptat

let t_ctat_us = 1e6*t_ctat
let t_ptat_us = 1e6*t_ptat
print t_ctat_us t_ptat_us ratio_error_pct
print dead_ctat_ns dead_ptat_ns dead_ctat_pct dead_ptat_pct
.endc
.end

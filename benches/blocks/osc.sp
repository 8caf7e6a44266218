oscillator block bench
.include corner.spice
.include circuits.spice
.include stdcells.spice

* core stand-in currents, picked by the corner supply (1.1 ss_cold, 1.2 tt, 1.5 ff_hot)
.param cur_ctat = {vdd < 1.15 ? 130n : 100n}
.param cur_ptat = {vdd < 1.15 ? 117n : (vdd > 1.4 ? 200n : 115n)}
.param cur_th = {cur_ctat}
.param cur_bias = {vdd < 1.15 ? 68n : (vdd > 1.4 ? 86n : 75n)}
.csparam cur_ctat = {cur_ctat}
.csparam cur_ptat = {cur_ptat}

vdd vdd 0 {vdd}
vlog vlog 0 {vdd}
vsrc vsrc 0 {vdd}

* ideal sources without the compliance limit of the core's pmos mirrors
ictat vsrc ictat pwl(0 {cur_ctat} 84u {cur_ctat} 84.01u 0)
iptat vsrc iptat pwl(0 {cur_ptat} 84u {cur_ptat} 84.01u 0)
ith vsrc ith pwl(0 {cur_th} 84u {cur_th} 84.01u 0)
ibias vdd ibias pwl(0 {cur_bias} 84u {cur_bias} 84.01u 0)

* control through 10 kohm with 3 ns edges
* ctat from 2 us, sel rises at 50 us with run low for 4 us, power-down at 84 us
ven en_s 0 pwl(0 {vdd} 84u {vdd} 84.003u 0)
venb en_bs 0 pwl(0 0 84u 0 84.003u {vdd})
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

.control
set num_threads=1
save v(osc) v(cmp) v(ramp) v(vth) i(vdd)
tran 1n 90u

* periods, osc rising to osc rising, the first of each phase skipped
let half = 0.5*@vdd[dc]
meas tran tc1 when v(osc)=half rise=2 td=2u
meas tran tc4 when v(osc)=half rise=5 td=2u
meas tran tp1 when v(osc)=half rise=2 td=54u
meas tran tp4 when v(osc)=half rise=5 td=54u
let t_ctat = (tc4 - tc1)/3
let t_ptat = (tp4 - tp1)/3
let ratio = t_ctat/t_ptat
let ratio_ideal = cur_ptat/cur_ctat
let ratio_error_pct = 100*(ratio/ratio_ideal - 1)
* dead time from both periods, assuming it is the same in each
let dead_fit_ns = 1e9*(t_ctat*cur_ctat - t_ptat*cur_ptat)/(cur_ctat - cur_ptat)

* pulse and dead time in the third ctat period
meas tran ton when v(osc)=half rise=3 td=2u
meas tran toff when v(osc)=half fall=3 td=2u
let osc_width_ns = 1e9*(toff - ton)
meas tran tcross when v(ramp)=v(vth) rise=3 td=2u
meas tran tcmpfall when v(cmp)=half fall=3 td=2u
meas tran tcmprise when v(cmp)=half rise=3 td=2u
let dead_direct_ns = 1e9*(tcmpfall - tcross)
let cmp_width_ns = 1e9*(tcmpfall - tcmprise)
let tstart = tcmpfall + 5n
meas tran ramp_start find v(ramp) at=$&tstart
let ramp_start_mv = 1e3*ramp_start
meas tran vh find v(vth) at=tcross

* the same in the third ptat period
meas tran tonp when v(osc)=half rise=3 td=54u
meas tran toffp when v(osc)=half fall=3 td=54u
let osc_width_ptat_ns = 1e9*(toffp - tonp)
meas tran tcrossp when v(ramp)=v(vth) rise=3 td=54u
meas tran tcmpfallp when v(cmp)=half fall=3 td=54u
let dead_direct_ptat_ns = 1e9*(tcmpfallp - tcrossp)

meas tran idd avg i(vdd) from=$&tc1 to=$&tc4
let supply_na = -1e9*idd
meas tran iddp avg i(vdd) from=$&tp1 to=$&tp4
meas tran iddpd avg i(vdd) from=88u to=90u
let powerdown_na = -1e9*iddpd

let t_ctat_us = 1e6*t_ctat
let t_ptat_us = 1e6*t_ptat
let supply_ptat_na = -1e9*iddp
print t_ctat_us t_ptat_us ratio ratio_ideal ratio_error_pct dead_fit_ns
print osc_width_ns osc_width_ptat_ns cmp_width_ns dead_direct_ns dead_direct_ptat_ns ramp_start_mv vh supply_na supply_ptat_na powerdown_na
.endc
.end

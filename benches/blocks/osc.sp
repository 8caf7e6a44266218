oscillator block bench
.include corner.spice
.include circuits.spice
.include stdcells.spice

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

* ideal sources, without the compliance limit of the core's mirrors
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

.options method=gear

.control
set num_threads=1
save v(osc) v(cmp) v(ramp) v(vth) v(xtim.rst) i(vdd)
tran 1n 90u 0 1n
let half = 0.5*@vdd[dc]

* periods, osc rising to osc rising, the first of each phase skipped
meas tran tc1 when v(osc)=half rise=2 td=2u
meas tran tc4 when v(osc)=half rise=5 td=2u
meas tran tp1 when v(osc)=half rise=2 td=54u
meas tran tp4 when v(osc)=half rise=5 td=54u
let t_ctat = (tc4 - tc1)/3
let t_ptat = (tp4 - tp1)/3
let ratio = t_ctat/t_ptat
let ratio_ideal = cur_ptat/cur_ctat
let ratio_error_pct = 100*(ratio/ratio_ideal - 1)
* fixed dead time common to both phases, from the periods
let dead_fit_ns = 1e9*(t_ctat*cur_ctat - t_ptat*cur_ptat)/(cur_ctat - cur_ptat)

* comparator delay and dead time in the third period of each phase
* the dead time runs from the ramp crossing vth to the fall of rst, which releases the ramp
* where the comparator trips below vth, it starts at the ramp's peak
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
meas tran cc when v(cmp)=half rise=1 td=$&ac
meas tran cp when v(cmp)=half rise=1 td=$&ap
let delay_ctat_ns = 1e9*(cc - xc)
let delay_ptat_ns = 1e9*(cp - xp)
let dead_ctat_ns = 1e9*(rc - xc)
let dead_ptat_ns = 1e9*(rp - xp)
let dead_share_pct = 100*(rc - xc)/t_ctat
let trip_below_mv = 1e3*(vh_c - peak_c)

* osc and cmp pulses in the same periods
meas tran oc_on when v(osc)=half rise=1 td=$&ac
meas tran oc_off when v(osc)=half fall=1 td=$&ac
meas tran op_on when v(osc)=half rise=1 td=$&ap
meas tran op_off when v(osc)=half fall=1 td=$&ap
meas tran cc_off when v(cmp)=half fall=1 td=$&ac
let osc_width_ns = 1e9*(oc_off - oc_on)
let osc_width_ptat_ns = 1e9*(op_off - op_on)
let cmp_width_ns = 1e9*(cc_off - cc)

* ramp 5 ns after release, and the threshold at the trip
let tkc = rc + 5n
let tkp = rp + 5n
meas tran kick_c find v(ramp) at=$&tkc
meas tran kick_p find v(ramp) at=$&tkp
let release_ctat_mv = 1e3*kick_c
let release_ptat_mv = 1e3*kick_p
let vh = vh_c

* supply, the ideal core stand-ins excluded
meas tran idd avg i(vdd) from=$&tc1 to=$&tc4
meas tran iddp avg i(vdd) from=$&tp1 to=$&tp4
meas tran iddpd avg i(vdd) from=88u to=90u
let supply_na = -1e9*idd
let supply_ptat_na = -1e9*iddp
let powerdown_na = -1e9*iddpd

let t_ctat_us = 1e6*t_ctat
let t_ptat_us = 1e6*t_ptat
print t_ctat_us t_ptat_us ratio ratio_ideal ratio_error_pct dead_fit_ns
print delay_ctat_ns delay_ptat_ns dead_ctat_ns dead_ptat_ns dead_share_pct trip_below_mv
print osc_width_ns osc_width_ptat_ns cmp_width_ns release_ctat_mv release_ptat_mv vh
print supply_na supply_ptat_na powerdown_na
.endc
.end

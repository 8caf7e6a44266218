comparator block bench
.include corner.spice
.include circuits.spice
.include stdcells.spice

* threshold, ptat bias and ramp slopes from the core at each corner supply
* ss_cold 131 and 116 na, tt 87 and 103 na, ff_hot 48 and 99 na into the timing capacitor
.param vh = {vdd < 1.15 ? 0.359 : (vdd > 1.4 ? 0.202 : 0.300)}
.param cur_bias = {vdd < 1.15 ? 77n : (vdd > 1.4 ? 66n : 69n)}
.param slope_ctat = {vdd < 1.15 ? 0.083e6 : (vdd > 1.4 ? 0.026e6 : 0.052e6)}
.param slope_ptat = {vdd < 1.15 ? 0.073e6 : (vdd > 1.4 ? 0.053e6 : 0.062e6)}
.param vh_top = 0.45

* each ramp rises from 0 as after a reset, overshoots by 20 mv and drops in 2 ns
.param t_ctat = {30u + vh/slope_ctat}
.param t_ctat_end = {t_ctat + 0.02/slope_ctat}
.param t_ptat_start = {t_ctat_end + 2u}
.param t_ptat = {t_ptat_start + vh/slope_ptat}
.param t_ptat_end = {t_ptat + 0.02/slope_ptat}
.param t_off = {t_ptat_end + 2u}
.csparam vh = {vh}
.csparam vh_top = {vh_top}
.csparam t_ctat = {t_ctat}
.csparam t_ctat_end = {t_ctat_end}
.csparam t_ptat = {t_ptat}
.csparam t_ptat_end = {t_ptat_end}
.csparam t_off = {t_off}

vdd vdd 0 {vdd}
ibias vdd ibias pwl(0 {cur_bias} {t_off} {cur_bias} {t_off+10n} 0)
vinn inn 0 {vh}

* slow triangle for the static trips (2 and 4 mv/us), then one ramp at each phase's slope
vinp inp 0 pwl(0 {vh-0.03} 1u {vh-0.03} 16u {vh} 19u {vh+0.006} 28u {vh-0.03} 28.002u 0
+ 30u 0 {t_ctat_end} {vh+0.02} {t_ctat_end+2n} 0
+ {t_ptat_start} 0 {t_ptat_end} {vh+0.02} {t_ptat_end+2n} 0)

* enable and the ptat copy go low after the second ramp, for the power-down current
ven en_s 0 pwl(0 {vdd} {t_off} {vdd} {t_off+3n} 0)
venb en_bs 0 pwl(0 0 {t_off} 0 {t_off+3n} {vdd})
ren en_s en 10k
renb en_bs en_b 10k

xdut vdd 0 en en_b inp inn ibias out khot_comp
* the comparator output sees the 4 um reset switch, the one-shot gate and its wire
xrc 0 out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqa 0 out 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52
cwire out 0 8f

* a second comparator on its own supply trips at the top of the input range (0.45 v)
vdd_top vdd_top 0 {vdd}
ibias_top vdd_top ibias_top {cur_bias}
vinn_top inn_top 0 {vh_top}
vinp_top inp_top 0 pwl(0 {vh_top-0.03} 1u {vh_top-0.03} 16u {vh_top} 19u {vh_top+0.006})
xtop vdd_top 0 vdd_top 0 inp_top inn_top ibias_top out_top khot_comp
cwire_top out_top 0 8f

.options method=gear

.control
set num_threads=1
save v(out) v(inp) i(vdd) v(out_top) v(inp_top)
let tstop = t_off + 4u
tran 0.5n $&tstop 0 10n
let half = 0.5*@vdd[dc]

* static trips and hysteresis
meas tran tup when v(out)=half rise=1
meas tran tdn when v(out)=half fall=1
meas tran vup find v(inp) at=tup
meas tran vdn find v(inp) at=tdn
let trip_offset_mv = 1e3*(vup - vh)
let hysteresis_mv = 1e3*(vup - vdn)
meas tran tup_top when v(out_top)=half rise=1
meas tran vup_top find v(inp_top) at=tup_top
let trip_offset_top_mv = 1e3*(vup_top - vh_top)

* delay from the ramp crossing vh to the output edge, and back after the 2 ns drop
meas tran tc when v(out)=half rise=1 td=30u
meas tran tcf when v(out)=half fall=1 td=30u
meas tran tp when v(out)=half rise=1 td=$&t_ctat_end
meas tran tpf when v(out)=half fall=1 td=$&t_ptat_end
let delay_ctat_ns = 1e9*(tc - t_ctat)
let delay_ptat_ns = 1e9*(tp - t_ptat)
let release_ctat_ns = 1e9*(tcf - t_ctat_end)
let release_ptat_ns = 1e9*(tpf - t_ptat_end)

* idle current on the ptat ramp before the crossing, ptat copy included
let tidle = t_ptat - 2u
let tidle_end = t_ptat - 1u
meas tran iidle avg i(vdd) from=$&tidle to=$&tidle_end
let supply_na = -1e9*iidle
let tpd = t_off + 2u
let tpd_end = t_off + 4u
meas tran ipd avg i(vdd) from=$&tpd to=$&tpd_end
let powerdown_na = -1e9*ipd

print trip_offset_mv hysteresis_mv trip_offset_top_mv
print delay_ctat_ns delay_ptat_ns release_ctat_ns release_ptat_ns supply_na powerdown_na
.endc
.end

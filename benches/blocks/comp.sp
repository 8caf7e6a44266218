comparator block bench
.include corner.spice
.include circuits.spice
.include stdcells.spice

* threshold, ptat bias and ramp slopes (i/c) picked by the corner supply
* ss_cold 130 and 117 na into 1.78 pf, tt 100 and 115 na into 2 pf, ff_hot 100 and 220 na into 2.2 pf
.param vh = {vdd < 1.15 ? 0.33 : (vdd > 1.4 ? 0.36 : 0.30)}
.param cur_bias = {vdd < 1.15 ? 68n : (vdd > 1.4 ? 86n : 75n)}
.param slope_ctat = {vdd < 1.15 ? 0.073e6 : (vdd > 1.4 ? 0.045e6 : 0.050e6)}
.param slope_ptat = {vdd < 1.15 ? 0.066e6 : (vdd > 1.4 ? 0.100e6 : 0.0575e6)}
.param t2 = {30u + 0.03/slope_ctat}
.param t4 = {40u + 0.03/slope_ptat}
.csparam vh = {vh}
.csparam slope_ctat = {slope_ctat}
.csparam slope_ptat = {slope_ptat}
.csparam t4 = {t4}

vdd vdd 0 {vdd}
ibias vdd ibias pwl(0 {cur_bias} 50u {cur_bias} 50.01u 0)
vinn inn 0 {vh}

* slow triangle for the static trips (2 and 4 mv/us), then a ramp at each real slope from 30 mv
* below the threshold, each ending in a 2 ns reset edge like the timing capacitor's
vinp inp 0 pwl(0 {vh-0.03} 1u {vh-0.03} 16u {vh} 19u {vh+0.006} 28u {vh-0.03}
+ 30u {vh-0.03} {t2} {vh} {t2+1u} {vh+0.02} {t2+1.002u} 0
+ 38u 0 40u {vh-0.03} {t4} {vh} {t4+1u} {vh+0.02} {t4+1.002u} 0
+ 48u 0 50u 0)

* enable and the ptat copy go low at 50 us for the power-down current
ven en_s 0 pwl(0 {vdd} 50u {vdd} 50.003u 0)
venb en_bs 0 pwl(0 0 50u 0 50.003u {vdd})
ren en_s en 10k
renb en_bs en_b 10k

xdut vdd 0 en en_b inp inn ibias out khot_comp
* the comparator output sees the 4 um reset switch, the one-shot and stretcher gates and its wire
xrc 0 out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqa 0 out 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52
xsa 0 out 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52
cwire out 0 8f

.control
set num_threads=1
save v(out) v(inp) i(vdd)
tran 0.5n 54u
let half = 0.5*@vdd[dc]

* static trips and hysteresis
meas tran tup when v(out)=half rise=1
meas tran tdn when v(out)=half fall=1
meas tran vup find v(inp) at=tup
meas tran vdn find v(inp) at=tdn
let trip_offset_mv = 1e3*(vup - vh)
let hysteresis_mv = 1e3*(vup - vdn)

* delay past the static trip at the ctat and ptat slopes
meas tran tc when v(out)=half rise=2
meas tran tcf when v(out)=half fall=2
meas tran tp when v(out)=half rise=3
meas tran tpf when v(out)=half fall=3
let delay_ctat_ns = 1e9*(tc - 30u - (vup - vh + 0.03)/slope_ctat)
let delay_ptat_ns = 1e9*(tp - 40u - (vup - vh + 0.03)/slope_ptat)
let release_ns = 1e9*(tpf - t4 - 1u)

* idle current before the ptat ramp, ptat copy included
meas tran iidle avg i(vdd) from=38u to=40u
let supply_na = -1e9*iidle
meas tran ipd avg i(vdd) from=52u to=54u
let powerdown_na = -1e9*ipd

print trip_offset_mv hysteresis_mv delay_ctat_ns delay_ptat_ns release_ns supply_na powerdown_na
.endc
.end

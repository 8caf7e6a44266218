* khot_comp input offset, rising trip on a slow triangle at the threshold and at the top of the input range

* threshold and ptat bias from the core at each corner supply, as in the comparator block bench
.param vh = {vdd < 1.15 ? 0.359 : (vdd > 1.4 ? 0.202 : 0.300)}
.param cur_bias = {vdd < 1.15 ? 77n : (vdd > 1.4 ? 66n : 69n)}
.param vh_top = 0.45

* 2 mv/us over +-60 mv, so the trip lags the ramp by well under 0.1 mv
.param span = 0.06
.param rate = 2e3
.param t_up = {2u + 2*span/rate}
.param t_down = {t_up + 2*span/rate}
.csparam vdd = {vdd}
.csparam vh = {vh}
.csparam vh_top = {vh_top}
.csparam t_up = {t_up}
.csparam t_down = {t_down}

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
venb en_b_source 0 0
ren en_source en 10k
renb en_b_source en_b 10k

* comparator at the threshold, its output loaded by the reset switch, the one-shot gate and their wire
ibias vdd ibias {cur_bias}
vinn inn_source 0 {vh}
rinn inn_source inn 100k
vinp inp_source 0 pwl(0 {vh-span} 2u {vh-span} {t_up} {vh+span} {t_down} {vh-span})
rinp inp_source inp 10k
xdut vdd 0 en en_b inp inn ibias out khot_comp
xrc 0 out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqa 0 out 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52
cwire out 0 8f

* a second comparator at the top of the input range
ibias_top vdd ibias_top {cur_bias}
vinn_top inn_top_source 0 {vh_top}
rinn_top inn_top_source inn_top 100k
vinp_top inp_top_source 0 pwl(0 {vh_top-span} 2u {vh_top-span} {t_up} {vh_top+span})
rinp_top inp_top_source inp_top 10k
xtop vdd 0 en en_b inp_top inn_top ibias_top out_top khot_comp
xrc_top 0 out_top 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqa_top 0 out_top 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52
cwire_top out_top 0 8f

.options method=gear

.control
set num_threads=1
save v(out) v(inp) v(out_top) v(inp_top)
tran 5n $&t_down 0 50n
let half = 0.5*vdd

* trips against the inverting input, which carries no current
meas tran tup when v(out)=half rise=1
meas tran tdn when v(out)=half fall=1 td=$&t_up
meas tran vup find v(inp) at=tup
meas tran vdn find v(inp) at=tdn
meas tran tup_top when v(out_top)=half rise=1
meas tran vup_top find v(inp_top) at=tup_top
let offset_mv = 1e3*(vup - vh)
let hysteresis_mv = 1e3*(vup - vdn)
let offset_top_mv = 1e3*(vup_top - vh_top)
print offset_mv hysteresis_mv offset_top_mv
.endc
.end

.subckt khot_comp vdd vss en en_b inp inn ibias out

* bias from the ptat copy, 37 na/um, weak inversion
xnb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1 pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos bias unit, 2 um long because the sources see up to 1.5 v
xpb0 pbias pbias vsw vsw sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply header
* regular vt, because an lvt pmos at zero vsg leaks 1.8 na/um at ff_hot
* every regular pmos is 0.25 um long: at 0.15 um it leaks 12 na/um at ff_hot
xhead vsw en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, four bias units: the trip delay falls as gm1 rises against the charge at n1
xpt0 tail pbias vsw vsw sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt1 tail pbias vsw vsw sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt2 tail pbias vsw vsw sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt3 tail pbias vsw vsw sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, weak inversion at 75 na/um, short for a small n1
xpi0 n1 inp tail vsw sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi1 n2 inn tail vsw sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load, 0.5 um: a longer load adds more gate and drain charge at n1 than it gains
xnl0 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1 n1 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, two bias units against the load density, so it trips at balance
xns s2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps0 s2 pbias vsw vsw sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps1 s2 pbias vsw vsw sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slope feed-forward
* the ramp current through this cap into the diode leads the trip by about c/gm1 (65 ns at tt),
* which cancels most of the lag of both stages and speeds the release after reset.
* the lag shrinks on a steeper ramp and the lead does not, so at ff_hot the steeper ptat ramp
* trips about 20 ns sooner after the crossing than the ctat ramp.
xff inp n2 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* hysteresis sink, a quarter of the bias, about 8 mv
xnh hys ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsh n1 out hys vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* twice the switch width on the complement, so the gate kick into n1 aids the edge
xsd n1 a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52

* output gate and driver
xga a s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgb a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgc a s2 ga vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgd ga en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sized for the 4 um reset switch and the one-shot gate
xdp out a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xcb ibias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs s2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimate
cw_tail tail vss 3f
cw_n1 n1 vss 2f
cw_n2 n2 vss 2f
cw_s2 s2 vss 2f
cw_a a vss 2f

.ends khot_comp

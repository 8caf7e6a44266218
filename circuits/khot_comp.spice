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

* tail, four bias units
xpt0 tail pbias vsw vsw sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt1 tail pbias vsw vsw sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt2 tail pbias vsw vsw sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt3 tail pbias vsw vsw sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, two 10/1 units a side for 3.4 mv sigma of vt difference
* 1 um long, because a longer pair needs more vsg at 0.45 v and ss_cold and puts more lag on n1
xia0 n1 inp tail vsw sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xia1 n1 inp tail vsw sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xib0 n2 inn tail vsw sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xib1 n2 inn tail vsw sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load, two 2/2.5 units a side for 2.4 mv
* narrow and long, so n1 gets little drain and n2 sits high enough for a short second stage
xla0 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla1 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb0 n1 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb1 n1 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* a small diode on each side, a sixteenth of the load, holds the first-stage gain near 8
* so that n1 settles in about 50 ns against the pair's drain charge, and carries the same current on both sides at balance
xwa n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwb n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage against two bias units
* 2.75/0.5 sinks them with n1 a little above n2, so the trip comes up to 2.3 mv early (ss_cold)
xns x2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.8 as=0.8 pd=6.08 ps=6.08
* cascode keeps the drain of xns and its miller charge off s2
xnc s2 en x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps0 s2 pbias vsw vsw sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps1 s2 pbias vsw vsw sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis sink, a quarter of the bias, about 8 mv
xnh hys ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsh n1 out hys vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* twice the switch width on the complement, so the gate kick into n1 aids the edge
xsd n1 a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52

* output gate and driver
xga a s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgb a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lvt, so the gate switches before s2 has slewed to half the supply
xgc a s2 ga vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgd ga en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sized for the 4 um reset switch and the one-shot gate
xdp out a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xcb ibias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs s2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends khot_comp

.subckt khot_timing vdd vss en en_b iptat ictat ith sel sel_b run run_b cmp ramp vth osc

* timing capacitor, about 1.2 pf drawn in two halves, with the comparator's input pair and the ramp wiring beside it:
* a 32-period conversion at ff_hot must end within 0.6 ms with the 3 sigma comparator offset,
* which moves the threshold by about 8%. 17.1 um a side rather than 15: the slower ramp overshoots the threshold
* by less in the comparator's delay, which keeps the outputs' mean voltage near vh/2 (ramp_headroom at ss_cold)
xct ramp vss sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
xcl store vss sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1

* lead resistor, 3 x 299 kohm
* the stored half charges through it, so the ramp runs i x r ahead of the stored charge and the comparator
* trips early by r times the stored half, about 0.9 mohm x 0.6 pf. that lead is a fixed time and cancels the
* comparator's delay and the reset, which would otherwise bend the period ratio over temperature. sized on the
* extracted comparator for the flattest ratio at tt with 15 um halves and four units; three units keep the same
* lead time with the larger halves
xrl0 ramp l1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrl1 l1 l2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrl2 l2 store vss sky130_fd_pr__res_high_po w=0.35 l=300

* reset while cmp or rst is high, or run is low
* cmp discharges the ramp at once, 4 um for a tau under 1 ns, and rst holds it for the fixed time
* after cmp has fallen, so the cmp edge kick is absorbed and only the fixed rst edge is seen
xrc ramp cmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrh ramp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrr ramp run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the stored half has switches of its own: through the lead resistor it would take hundreds of ns to empty,
* and the ramp half keeps the comparator's input from collapsing before the comparator has committed
* 2 um on cmp, half the ramp's, for half the capacitance
xlc store cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlh store rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr store run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering
* 4 um: a narrow switch at 1.1 v and 0 degc takes the headroom the core's output switch needs
* near the threshold, and the larger sel edge charge lands while run still holds the ramp
xsc ictat sel_b ramp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdc ictat sel dump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp iptat sel ramp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp iptat sel_b dump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold, r_th = 10 x 299 kohm = 2.99 mohm at tt, vh = ith x r_th
* one more unit between ith and the vth tap keeps the two ports apart
xrtf ith vth vss sky130_fd_pr__res_high_po w=0.35 l=300
xrt0 vth t1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrt1 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrt2 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrt3 t3 t4 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrt4 t4 t5 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrt5 t5 t6 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrt6 t6 t7 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrt7 t7 t8 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrt8 t8 t9 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrt9 t9 vss vss sky130_fd_pr__res_high_po w=0.35 l=300

* dump, r_th / 2 holds an idle ictat at vh / 2
xrd0 dump d1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd1 d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd2 d2 d3 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd3 d3 d4 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd4 d4 vss vss sky130_fd_pr__res_high_po w=0.35 l=300

* reset one-shot
* cmp empties q and holds it, then 200 kohm refills it, so the ramp stays at 0 for about 3 ns
* after the comparator has fallen and every period restarts from the same settled state
xqa q cmp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52
xrq vdd q vss sky130_fd_pr__res_high_po w=0.35 l=200
xcq q vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* reset driver
xq1p r1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.52 ps=2.52
xq1n r1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2p r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.52 ps=2.52
xq2n r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq3p rst r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.52 ps=2.52
xq3n rst r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pulse stretcher
* an rc pull-up on the nand node holds osc for 180 to 220 ns, so the reset pulse itself stays short
* rst drives it because the cmp pulse is only 6 to 9 ns long
* 0.84 um empties the 100 ff within the rst pulse
xsa x rst sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52
xsb sa en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52
xrs0 vdd s1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrs1 s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrs2 s2 s3 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrs3 s3 s4 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrs4 s4 s5 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrs5 s5 s6 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrs6 s6 s7 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrs7 s7 x vss sky130_fd_pr__res_high_po w=0.35 l=300
xcs x vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* output buffer, pmos 0.25 um long against ff_hot leakage
* 2 um long nmos in the first stage: the slow rc edge would otherwise draw crossover current
* 0.84/0.5 pmos: a 2 um one took 90 ns to raise y at ss_cold
xb1p y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.52 ps=2.52
xb1n y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nor with rst, so osc rises with the reset and the rc only sets its end
xb2p zp rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.52 ps=2.52
xb2q z y zp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.52 ps=2.52
xb2n z y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2r z rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives one kit inverter
xb3p osc z vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=4.26 ps=4.26
xb3n osc z vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52

.ends khot_timing

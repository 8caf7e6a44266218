.subckt khot_core vdd vss en en_b iptat ictat ith ibias ptat_gate ctat_gate ptat_drive ctat_drive ptat_bias ctat_bias ptat_return ctat_return

* ptat loop mirror, unit 8/8: gm/id 17 at ss_cold keeps vsg near 0.53 V, gds/id 0.05 for supply rejection
* a longer unit lowers the ratio spread but its gate charge, slewed by the loop current alone, makes the start-up too slow
xmpa1 ptat_drive ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpa2 ptat_drive ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpa3 ptat_drive ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpa4 ptat_drive ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb1 ptat_gate ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb2 ptat_gate ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb3 ptat_gate ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb4 ptat_gate ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* beta multiplier, 2 against 24 units of 8/2: delta vgs near 66 mV, gm/id 25 in weak inversion
* 8/4 units would halve the delta vgs offset, but their gate charge makes the ptat loop overshoot by 20%
xmna1 ptat_drive ptat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmna2 ptat_drive ptat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb1 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb2 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb3 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb4 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb5 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb6 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb7 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb8 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb9 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb10 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb11 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb12 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb13 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb14 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb15 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb16 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb17 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb18 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb19 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb20 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb21 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb22 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb23 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb24 ptat_bias ptat_bias ptat_res vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* follower holds the mna drain at a gate level, so both mirror branches see the same supply
xmnf1 ptat_gate ptat_drive ptat_bias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnf2 ptat_gate ptat_drive ptat_bias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnf3 ptat_gate ptat_drive ptat_bias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnf4 ptat_gate ptat_drive ptat_bias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ptat resistor, 10 segments of about 100 kohm
xrp1 ptat_res ptat_res1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp2 ptat_res1 ptat_res2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp3 ptat_res2 ptat_res3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp4 ptat_res3 ptat_res4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp5 ptat_res4 ptat_res5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp6 ptat_res5 ptat_res6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp7 ptat_res6 ptat_res7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp8 ptat_res7 ptat_res8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp9 ptat_res8 ptat_res9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp10 ptat_res9 ptat_return vss sky130_fd_pr__res_high_po w=0.35 l=100

* 0.5 pF on the high-impedance node: overshoot 0% against 18% without it
xcp ptat_drive vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ctat loop mirror
xmpc1 ctat_drive ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc2 ctat_drive ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc3 ctat_drive ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc4 ctat_drive ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd1 ctat_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd2 ctat_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd3 ctat_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd4 ctat_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vgs sensor, 12 units of 4/1: vgs 0.27 V at tt for headroom and a steeper ctat slope
xmnc1 ctat_drive ctat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc2 ctat_drive ctat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc3 ctat_drive ctat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc4 ctat_drive ctat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc5 ctat_drive ctat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc6 ctat_drive ctat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc7 ctat_drive ctat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc8 ctat_drive ctat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc9 ctat_drive ctat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc10 ctat_drive ctat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc11 ctat_drive ctat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc12 ctat_drive ctat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower copies the sensor vgs onto the ctat resistor
xmnd1 ctat_gate ctat_drive ctat_bias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd2 ctat_gate ctat_drive ctat_bias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd3 ctat_gate ctat_drive ctat_bias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd4 ctat_gate ctat_drive ctat_bias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ctat resistor, 40 segments
xrc1 ctat_bias ctat_bias1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc2 ctat_bias1 ctat_bias2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc3 ctat_bias2 ctat_bias3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc4 ctat_bias3 ctat_bias4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc5 ctat_bias4 ctat_bias5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc6 ctat_bias5 ctat_bias6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc7 ctat_bias6 ctat_bias7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc8 ctat_bias7 ctat_bias8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc9 ctat_bias8 ctat_bias9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc10 ctat_bias9 ctat_bias10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc11 ctat_bias10 ctat_bias11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc12 ctat_bias11 ctat_bias12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc13 ctat_bias12 ctat_bias13 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc14 ctat_bias13 ctat_bias14 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc15 ctat_bias14 ctat_bias15 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc16 ctat_bias15 ctat_bias16 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc17 ctat_bias16 ctat_bias17 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc18 ctat_bias17 ctat_bias18 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc19 ctat_bias18 ctat_bias19 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc20 ctat_bias19 ctat_bias20 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc21 ctat_bias20 ctat_bias21 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc22 ctat_bias21 ctat_bias22 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc23 ctat_bias22 ctat_bias23 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc24 ctat_bias23 ctat_bias24 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc25 ctat_bias24 ctat_bias25 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc26 ctat_bias25 ctat_bias26 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc27 ctat_bias26 ctat_bias27 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc28 ctat_bias27 ctat_bias28 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc29 ctat_bias28 ctat_bias29 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc30 ctat_bias29 ctat_bias30 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc31 ctat_bias30 ctat_bias31 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc32 ctat_bias31 ctat_bias32 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc33 ctat_bias32 ctat_bias33 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc34 ctat_bias33 ctat_bias34 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc35 ctat_bias34 ctat_bias35 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc36 ctat_bias35 ctat_bias36 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc37 ctat_bias36 ctat_bias37 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc38 ctat_bias37 ctat_bias38 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc39 ctat_bias38 ctat_bias39 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc40 ctat_bias39 ctat_return vss sky130_fd_pr__res_high_po w=0.35 l=100

xcc ctat_drive vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* outputs, 6 ptat against 5 ctat units set iptat/ictat near 1.16 at tt
xmpi1 iptat_mirror ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpi2 iptat_mirror ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpi3 iptat_mirror ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpi4 iptat_mirror ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpi5 iptat_mirror ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpi6 iptat_mirror ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpj1 ibias_mirror ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpj2 ibias_mirror ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpj3 ibias_mirror ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpj4 ibias_mirror ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpk1 ictat_mirror ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpk2 ictat_mirror ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpk3 ictat_mirror ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpk4 ictat_mirror ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpk5 ictat_mirror ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 6 units give vth near 0.30 V on 3 Mohm at tt
xmpl1 ith_mirror ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpl2 ith_mirror ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpl3 ith_mirror ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpl4 ith_mirror ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpl5 ith_mirror ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpl6 ith_mirror ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output switches cut mirror leakage into the loads in power-down
* the ramp outputs switch through nmos: a pmos here sits near its threshold at a 0.3 V drain,
* works as a cascode, and its mirror-side charge kicks the ramp after every reset
* 6/0.5 keeps the full ramp current up to vh + 100 mV at ss_cold, past the 3 sigma trip, where 1/0.5 lost it above vh + 45 mV
xmsiptat iptat_mirror en iptat vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsibias ibias en_b ibias_mirror vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsictat ictat_mirror en ictat vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsith ith en_b ith_mirror vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
xmpdp ptat_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdc ctat_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndp ptat_drive en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndc ctat_drive en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends khot_core

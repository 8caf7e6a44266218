.subckt khot_monitor vdd vss mon mon_b iptat ictat steered ictat_steered

* the timing block steers steered into the ramp in the second phase: iptat in a conversion,
* the supply current through the monitor resistor in a monitor conversion
* 6/0.5 like the core's output switch, so the ptat current loses no headroom at the top of the ramp
xpass iptat mon_b steered vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* the same switch in the ctat path: its channel charge rides on the ramp, and alone in the ptat path
* it lengthened the ptat period by 3.3% against the current ratio, so the two paths are drawn alike
xpass_ctat ictat mon_b ictat_steered vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* monitor current from the supply, vdd / r_monitor less the ramp, which carries no threshold of its own
* a switch at each end leaves the resistor floating between conversions, so neither leaks into steered
* 1 um long against leakage into steered at ff_hot
xtop top mon_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottom steered mon bottom vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 44 segments of 300 um, about 12 mohm: the monitor period is near the ctat period at tt, 1.2 v and 30 degc,
* and stays above 1.5 clocks with margin at ff, 1.5 v, 70 degc with res and cap low
xrm0 top m1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm1 m1 m2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm2 m2 m3 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm3 m3 m4 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm4 m4 m5 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm5 m5 m6 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm6 m6 m7 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm7 m7 m8 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm8 m8 m9 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm9 m9 m10 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm10 m10 m11 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm11 m11 m12 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm12 m12 m13 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm13 m13 m14 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm14 m14 m15 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm15 m15 m16 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm16 m16 m17 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm17 m17 m18 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm18 m18 m19 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm19 m19 m20 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm20 m20 m21 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm21 m21 m22 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm22 m22 m23 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm23 m23 m24 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm24 m24 m25 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm25 m25 m26 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm26 m26 m27 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm27 m27 m28 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm28 m28 m29 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm29 m29 m30 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm30 m30 m31 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm31 m31 m32 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm32 m32 m33 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm33 m33 m34 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm34 m34 m35 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm35 m35 m36 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm36 m36 m37 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm37 m37 m38 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm38 m38 m39 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm39 m39 m40 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm40 m40 m41 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm41 m41 m42 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm42 m42 m43 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrm43 m43 bottom vss sky130_fd_pr__res_high_po w=0.35 l=300

.ends khot_monitor

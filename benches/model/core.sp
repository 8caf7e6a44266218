* khot_core over temperature for the model, outputs held at mid-swing, with the monitor's current beside them

vsupply vdd 0 {vdd}
vstartup vdd_startup 0 {vdd}
ven en_source 0 {vdd}
venb en_b_source 0 0
ren en_source en 10k
renb en_b_source en_b 10k

xdut vdd 0 en en_b iptat ictat ith ibias ptat_gate ctat_gate ptat_drive ctat_drive ptat_bias ctat_bias ptat_return ctat_return khot_core
xstart vdd_startup 0 en en_b ptat_gate ctat_gate ptat_drive ctat_drive ptat_bias ctat_bias khot_startup
vptat_return ptat_return 0 0
vctat_return ctat_return 0 0

* threshold resistor as in the timing block, its current read on the way
vith ith ith_load 0
xrth1 ith_load rth_mid 0 sky130_fd_pr__res_high_po w=0.35 l=1500
xrth2 rth_mid 0 0 sky130_fd_pr__res_high_po w=0.35 l=1500

* outputs held at vth/2
eptat iptat 0 ith 0 0.5
ectat ictat 0 ith 0 0.5

* monitor on, its output held at vth/2 like the core's, and its open ctat switch held there too
vmon mon_source 0 {vdd}
vmonb monb_source 0 0
rmon mon_source mon 10k
rmonb monb_source mon_b 10k
xmon vdd 0 mon mon_b iptat ictat steered ictat_steered khot_monitor
emonitor steered 0 ith 0 0.5
ectat_steered ictat_steered 0 ith 0 0.5

* comparator bias into a diode that stands in for khot_comp's input
vibias ibias ibias_load 0
xbias ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(eptat) i(ectat) i(emonitor) i(vith) i(vibias) i(vptat_return) i(vctat_return) v(ith)
dc temp 0 70 2
let iptat = i(eptat)
let ictat = i(ectat)
let imonitor = i(emonitor)
let ithreshold = i(vith)
let ibias = i(vibias)
let ptat_loop = i(vptat_return)
let ctat_loop = i(vctat_return)
let vthreshold = v(ith)
set wr_singlescale
set wr_vecnames
wrdata core.dat iptat ictat imonitor ithreshold ibias ptat_loop ctat_loop vthreshold
.endc
.end

* khot_core supply and temperature sweeps, outputs held at mid-swing

vsupply vdd 0 {vdd}
vstartup vdd_startup vdd 0
ren vdd en 10k
venb en_b_source 0 0
renb en_b_source en_b 10k

xdut vdd 0 en en_b iptat ictat ith ibias ptat_gate ctat_gate ptat_drive ctat_drive ptat_bias ctat_bias ptat_return ctat_return khot_core
xstart vdd_startup 0 en en_b ptat_gate ctat_gate ptat_drive ctat_drive ptat_bias ctat_bias khot_startup
vptat_return ptat_return 0 0
vctat_return ctat_return 0 0

* threshold resistor as in the timing block, 3 Mohm
xrth1 ith rth_mid 0 sky130_fd_pr__res_high_po w=0.35 l=1500
xrth2 rth_mid 0 0 sky130_fd_pr__res_high_po w=0.35 l=1500

* outputs held at vth/2
eptat iptat 0 ith 0 0.5
ectat ictat 0 ith 0 0.5

* comparator input diode stands in for khot_comp
xbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(eptat) i(ectat) i(vptat_return) i(vctat_return)

* supply at the corner temperature
dc vsupply 1.1 1.5 0.01
let iptat = i(eptat)
let ictat = i(ectat)
let ptat_loop = i(vptat_return)
let ctat_loop = i(vctat_return)
wrdata core_supply_vdd.dat iptat ictat ptat_loop ctat_loop

* corner temperature -5 to +5 degC at the corner supply
let low = $temp - 5
let high = $temp + 5
dc temp $&low $&high 1
let iptat = i(eptat)
let ictat = i(ectat)
let ptat_loop = i(vptat_return)
let ctat_loop = i(vctat_return)
wrdata core_supply_temp.dat iptat ictat ptat_loop ctat_loop
.endc
.end

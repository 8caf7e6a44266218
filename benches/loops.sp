* khot_core loop stability, small current steps into each high-impedance node

.param ptat_step=20u ctat_step=80u stop=140u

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

* loads: outputs near mid-swing, threshold resistor, comparator input diode
xriptat iptat 0 0 sky130_fd_pr__res_high_po w=0.35 l=1500
xrictat ictat 0 0 sky130_fd_pr__res_high_po w=0.35 l=1500
xrth1 ith rth_mid 0 sky130_fd_pr__res_high_po w=0.35 l=1500
xrth2 rth_mid 0 0 sky130_fd_pr__res_high_po w=0.35 l=1500
xbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 3 nA moves the ptat loop by about 2%, 10 nA the ctat loop by 1 to 6%
iptat_step 0 ptat_drive pwl(0 0 {ptat_step} 0 {ptat_step+10n} 3n)
ictat_step 0 ctat_drive pwl(0 0 {ctat_step} 0 {ctat_step+10n} 10n)

.options method=gear

.control
set num_threads=1
save i(vptat_return) i(vctat_return)
tran 20n 140u 0 100n
let ptat_loop = i(vptat_return)
let ctat_loop = i(vctat_return)
set wr_singlescale
set wr_vecnames
wrdata loops.dat ptat_loop ctat_loop
echo "ptat_step_s 20e-6" > loops.events
echo "ctat_step_s 80e-6" >> loops.events
echo "end_s 140e-6" >> loops.events
.endc
.end

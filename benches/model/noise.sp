* output current noise of khot_core, for the jitter estimate
* cur_ptat, cur_ctat and v_mid come from the model

vsupply vdd 0 {vdd} ac 1
vstartup vdd_startup 0 {vdd}
ven en_source 0 {vdd}
venb en_b_source 0 0
ren en_source en 10k
renb en_b_source en_b 10k

xdut vdd 0 en en_b iptat ictat ith ibias ptat_gate ctat_gate ptat_drive ctat_drive ptat_bias ctat_bias ptat_return ctat_return khot_core
xstart vdd_startup 0 en en_b ptat_gate ctat_gate ptat_drive ctat_drive ptat_bias ctat_bias khot_startup
vptat_return ptat_return 0 0
vctat_return ctat_return 0 0
xrth1 ith rth_mid 0 sky130_fd_pr__res_high_po w=0.35 l=1500
xrth2 rth_mid 0 0 sky130_fd_pr__res_high_po w=0.35 l=1500
xbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs near mid-swing through noiseless 1 Mohm, so the noise voltage is the current noise times 1 Mohm
rptat iptat ptat_sink 1meg noisy=0
rctat ictat ctat_sink 1meg noisy=0
vptat_sink ptat_sink 0 {v_mid - cur_ptat*1meg}
vctat_sink ctat_sink 0 {v_mid - cur_ctat*1meg}

.csparam vdd = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* current noise spectra
noise v(iptat) vsupply dec 10 1 10meg
setplot previous
let ptat_density = onoise_spectrum/1meg
wrdata noise_ptat.dat ptat_density
noise v(ictat) vsupply dec 10 1 10meg
setplot previous
let ctat_density = onoise_spectrum/1meg
wrdata noise_ctat.dat ctat_density

.endc
.end

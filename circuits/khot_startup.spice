.subckt khot_startup vdd vss en en_b ptat_gate ctat_gate ptat_drive ctat_drive ptat_bias ctat_bias

* 5 um long: limits the start-up to about 1.2 uA peak at ff_hot
xmenable chain_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ptat chain, released by its own foot switch
xmchainp_ptat ptat_chain ptat_chain chain_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmchainn_ptat ptat_chain ptat_chain ptat_foot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrelease_ptat ptat_foot ptat_run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ptat injection, 8/4 against the 0.42/4 chain diode
xmpass_ptat ptat_inject ptat_sense chain_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminject_ptat ptat_drive ptat_chain ptat_inject vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ptat sense, a quarter of a mirror unit
xmsense_ptat ptat_sense ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmreset_ptat ptat_sense en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcap_ptat vss ptat_sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminvp_ptat ptat_run ptat_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvn_ptat ptat_run ptat_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ptat hold, a copy of the ctat loop, about 1/110 of the ctat sensor current
xmhold_ptat ptat_sense ptat_run ptat_hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmthreshold_ptat ptat_hold ctat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ungated floor of tens of picoamps: a dead loop's sense copy only leaks, and without the floor
* that leakage can hold the sense node high with the chain released (a dc state found at sf)
xmfloor_ptat ptat_sense ctat_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ctat chain, released by its own foot switch
xmchainp_ctat ctat_chain ctat_chain chain_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmchainn_ctat ctat_chain ctat_chain ctat_foot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrelease_ctat ctat_foot ctat_run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ctat injection, 8/4 against the 0.42/4 chain diode
xmpass_ctat ctat_inject ctat_sense chain_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminject_ctat ctat_drive ctat_chain ctat_inject vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ctat sense, a quarter of a mirror unit
xmsense_ctat ctat_sense ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmreset_ctat ctat_sense en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcap_ctat vss ctat_sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminvp_ctat ctat_run ctat_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvn_ctat ctat_run ctat_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ctat hold, a copy of the ptat loop, about 1/75 of the ptat loop current
xmhold_ctat ctat_sense ctat_run ctat_hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmthreshold_ctat ctat_hold ptat_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ungated floor, 16 um long to keep it near 80 pa at ff_hot
xmfloor_ctat ctat_sense ptat_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends khot_startup

.subckt khot_top vdda vddd vss enable sel_in run_in mon_in osc_out ptat_return ctat_return
+ iptat_core ictat_core iptat ictat steered_monitor steered

* enable, sel and run buffered by kit inverters
xenable_b enable vss vss vddd vddd en_b sky130_fd_sc_hd__inv_1
xenable en_b vss vss vddd vddd en sky130_fd_sc_hd__inv_1
xsel_b sel_in vss vss vddd vddd sel_b sky130_fd_sc_hd__inv_1
xsel sel_b vss vss vddd vddd sel sky130_fd_sc_hd__inv_1
xrun_b run_in vss vss vddd vddd run_b sky130_fd_sc_hd__inv_1
xrun run_b vss vss vddd vddd run sky130_fd_sc_hd__inv_1
xmon_b mon_in vss vss vddd vddd mon_b sky130_fd_sc_hd__inv_1
xmon mon_b vss vss vddd vddd mon sky130_fd_sc_hd__inv_1

* sensing core and its start-up
* the core outputs leave as their own ports, so a bench can read each current on its way to the oscillator
xcore vdda vss en en_b iptat_core ictat_core ith ibias ptat_gate ctat_gate ptat_drive ctat_drive
+ ptat_bias ctat_bias ptat_return ctat_return khot_core
xstartup vdda vss en en_b ptat_gate ctat_gate ptat_drive ctat_drive ptat_bias ctat_bias
+ khot_startup

* process monitor, in both current paths to the oscillator
* its output leaves as a port too, so a bench can read the current that the second phase steers
xmonitor vdda vss mon mon_b iptat ictat steered_monitor ictat_steered khot_monitor

* oscillator
xtiming vdda vss en en_b steered ictat_steered ith sel sel_b run run_b cmp ramp vth osc khot_timing
xcomp vdda vss en en_b ramp vth ibias cmp khot_comp

* osc back to the logic
xosc_b osc vss vss vddd vddd osc_b sky130_fd_sc_hd__inv_1
xosc osc_b vss vss vddd vddd osc_out sky130_fd_sc_hd__inv_1

.ends

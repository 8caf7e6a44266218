.subckt khot_analog vdda vddd vss enable sel_in run_in mon_in osc_out

* enable, sel and run buffered by kit inverters on the logic supply
xenable_b enable vss vss vddd vddd en_b sky130_fd_sc_hd__inv_1
xenable en_b vss vss vddd vddd en sky130_fd_sc_hd__inv_1
xsel_b sel_in vss vss vddd vddd sel_b sky130_fd_sc_hd__inv_1
xsel sel_b vss vss vddd vddd sel sky130_fd_sc_hd__inv_1
xrun_b run_in vss vss vddd vddd run_b sky130_fd_sc_hd__inv_1
xrun run_b vss vss vddd vddd run sky130_fd_sc_hd__inv_1
xmon_b mon_in vss vss vddd vddd mon_b sky130_fd_sc_hd__inv_1
xmon mon_b vss vss vddd vddd mon sky130_fd_sc_hd__inv_1

* sensing core and its start-up, both resistor returns on vss
xcore vdda vss en en_b iptat ictat ith ibias ptat_gate ctat_gate ptat_drive ctat_drive
+ ptat_bias ctat_bias vss vss khot_core
xstartup vdda vss en en_b ptat_gate ctat_gate ptat_drive ctat_drive ptat_bias ctat_bias
+ khot_startup

* process monitor, in both current paths to the oscillator
xmonitor vdda vss mon mon_b iptat ictat steered ictat_steered khot_monitor

* oscillator
xtiming vdda vss en en_b steered ictat_steered ith sel sel_b run run_b cmp ramp vth osc khot_timing
xcomp vdda vss en en_b ramp vth ibias cmp khot_comp

* osc back to the logic
xosc_b osc vss vss vddd vddd osc_b sky130_fd_sc_hd__inv_1
xosc osc_b vss vss vddd vddd osc_out sky130_fd_sc_hd__inv_1

.ends khot_analog

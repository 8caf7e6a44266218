* khot_monitor alone: its leak into steered and the drops of both pass switches with mon low, the monitor current with mon high

* both outputs held near the top of the ramp at ss_cold, VH + 90 mV
.param v_steered=0.45
.csparam v_steered = {v_steered}

vsupply vdd 0 {vdd}

* mon and mon_b through 10 kohm, mon low
vmon mon_source 0 0
vmon_b mon_b_source 0 {vdd}
rmon mon_source mon 10k
rmon_b mon_b_source mon_b 10k

* iptat and ictat from pfet_01v8_lvt mirrors of 100 nA, units as in the core
iref reference 0 100n
xdiode reference reference vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror mirror reference vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ctat mirror_ctat reference vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
viptat mirror iptat 0
victat mirror_ctat ictat 0

xdut vdd 0 mon mon_b iptat ictat steered ictat_steered khot_monitor

* the ramp, in each phase
vsteered steered 0 {v_steered}
vctat_steered ictat_steered 0 {v_steered}

* the leak is picoamperes beside 100 nA, so the port currents are solved far below the default tolerances
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
op
let current_in = i(viptat)
let current_out = i(vsteered)
let pass_drop_ptat_mv = 1000*(v(iptat) - v(steered))
let pass_drop_ctat_mv = 1000*(v(ictat) - v(ictat_steered))
let pass_drop_mv = (pass_drop_ptat_mv + pass_drop_ctat_mv + abs(pass_drop_ptat_mv - pass_drop_ctat_mv))/2
let leak_pct = 100*abs(current_out - current_in)/100n
let leak_ctat_pct = 100*abs(i(vctat_steered) - i(victat))/100n
let iptat_na = 1e9*current_in
let ictat_na = 1e9*i(victat)
print iptat_na ictat_na pass_drop_ptat_mv pass_drop_ctat_mv pass_drop_mv leak_pct leak_ctat_pct

* monitor on: the supply current through the resistor, and what still passes the open switches from the mirrors
let supply = v(vdd)
alter vmon dc = supply
alter vmon_b dc = 0
op
let monitor_na = 1e9*i(vsteered)
let pass_off_pct = 100*abs(i(viptat))/100n
let pass_off_ctat_pct = 100*abs(i(victat))/100n
print monitor_na pass_off_pct pass_off_ctat_pct
.endc
.end

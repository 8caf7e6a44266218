* khotsense ramp headroom, each phase's mean current while oscillating against the same die at dc and mid-swing,
* and the conversion time that the die's two periods give

.include $ROOT/circuits/khot_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* each phase holds its first reset for 2 us and then runs at least three periods: 44 us at 1.1 and 1.2 v,
* where the longest period, ctat at ff, 1.1 v, 70 degc with res and cap high, is near 9 us, and 36 us at
* 1.5 v, where the ctat period of a 3 sigma slow die at ff_hot comes near 7 us
.param t_phase = {vdd > 1.4 ? 36u : 44u}

* supplies and enable, high from the start so that the operating point holds the running loops
vanalog vdda 0 {vdd}
vlogic vddd 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source enable 10k

* ctat phase, then ptat phase with run low for 2 us, 2 ns edges through 10 kohm
vsel sel_source 0 pwl(0 0 {t_phase} 0 {t_phase+2n} {vdd})
vrun run_source 0 pwl(0 0 2u 0 {2u+2n} {vdd} {t_phase} {vdd} {t_phase+2n} 0 {t_phase+2u} 0 {t_phase+2u+2n} {vdd})
rsel sel_source sel_in 10k
rrun run_source run_in 10k
vmon mon_source 0 0
rmon mon_source mon_in 10k

* the sensor, each output current read on its way to the oscillator
xtop vdda vddd 0 enable sel_in run_in mon_in osc_out ptat_return ctat_return iptat_core ictat_core iptat ictat
+ steered steered khot_top
vptat_return ptat_return 0 0
vctat_return ctat_return 0 0
viptat iptat_core iptat 0
victat ictat_core ictat 0
xosc_load osc_out 0 0 vddd vddd osc_load sky130_fd_sc_hd__inv_1

* outputs held at vh/2 for the dc reading, after the monitor's pass switches as the ramp sees them,
* through 1 tohm while the oscillator runs (under 1 pa)
ehold_ptat hold_ptat 0 xtop.vth 0 0.5
ehold_ctat hold_ctat 0 xtop.vth 0 0.5
rhold_ptat hold_ptat steered 1e12
rhold_ctat hold_ctat xtop.ictat_steered 1e12

.csparam vdd = {vdd}
.csparam t_phase = {t_phase}

* at the default reltol the mean current moved by up to 0.3% with the time step
.options method=gear reltol=1e-4

.control
set num_threads=1
save osc_out xtop.ramp xtop.vth i(viptat) i(victat)
let t_stop = 2*t_phase
tran 2n $&t_stop 0 10n
let half = 0.5*vdd
let t_ptat = t_phase + 2u

* mean over two whole periods of each phase, osc rising to osc rising, the first period skipped
meas tran tc1 when osc_out=half rise=2 td=2u
meas tran tc3 when osc_out=half rise=4 td=2u
meas tran tp1 when osc_out=half rise=2 td=$&t_ptat
meas tran tp3 when osc_out=half rise=4 td=$&t_ptat
meas tran ictat_osc avg i(victat) from=$&tc1 to=$&tc3
meas tran iptat_osc avg i(viptat) from=$&tp1 to=$&tp3
meas tran vh avg xtop.vth from=$&tc1 to=$&tc3
meas tran peak_ctat max xtop.ramp from=$&tc1 to=$&tc3
meas tran peak_ptat max xtop.ramp from=$&tp1 to=$&tp3
if tc3 > t_phase
  echo "error: fewer than three ctat periods before the ptat phase"
end

* the same die with both outputs held at vh/2
alter rhold_ptat = 1
alter rhold_ctat = 1
op
let ictat_dc = i(victat)
let iptat_dc = i(viptat)
let vh_dc = v(xtop.vth)

let ctat_error_pct = 100*(tran1.ictat_osc/ictat_dc - 1)
let ptat_error_pct = 100*(tran1.iptat_osc/iptat_dc - 1)
let current_error_pct = abs(ctat_error_pct)
if abs(ptat_error_pct) > current_error_pct
  let current_error_pct = abs(ptat_error_pct)
end
let vh_mv = 1e3*tran1.vh
let vh_dc_mv = 1e3*vh_dc
let over_ctat_mv = 1e3*(tran1.peak_ctat - tran1.vh)
let over_ptat_mv = 1e3*(tran1.peak_ptat - tran1.vh)
let ictat_na = 1e9*ictat_dc
let iptat_na = 1e9*iptat_dc
print current_error_pct ctat_error_pct ptat_error_pct vh_mv vh_dc_mv over_ctat_mv over_ptat_mv ictat_na iptat_na

* conversion time with the 32-period window through the control's sequence (1 us clock):
* the warm ctat period and 32 counted ones, the warm ptat period after run has been low for 4 clocks,
* the ptat count over the clocks of the 32 ctat periods, and the clocks of the synchronisers and handshakes;
* that fixed part, 18 us, puts the nominal die at ff_hot within 1 us of its whole-circuit conversion (0.4005 ms)
let t_ctat = (tran1.tc3 - tran1.tc1)/2
let t_ptat = (tran1.tp3 - tran1.tp1)/2
let conversion_est_ms = 1e3*((2*32 + 1)*t_ctat + t_ptat + 18e-6)
let t_ctat_us = 1e6*t_ctat
let t_ptat_us = 1e6*t_ptat
print conversion_est_ms t_ctat_us t_ptat_us

* the same die held at vh + 60 mV, the 3 sigma trip with margin
let top_gain = 1 + 0.06/vh_dc
alter ehold_ptat gain = $&top_gain
alter ehold_ctat gain = $&top_gain
op
let ctat_top_drop_pct = 100*(1 - i(victat)/op1.ictat_dc)
let ptat_top_drop_pct = 100*(1 - i(viptat)/op1.iptat_dc)
let top_drop_pct = ctat_top_drop_pct
if ptat_top_drop_pct > top_drop_pct
  let top_drop_pct = ptat_top_drop_pct
end
print top_drop_pct ctat_top_drop_pct ptat_top_drop_pct
.endc
.end

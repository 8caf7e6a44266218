* khotsense ramp headroom, each phase's mean current while oscillating against the same die at dc and mid-swing,
* and the conversion time that the die's two periods give

.include $ROOT/circuits/khot_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* each phase holds its first reset for 2 us and then runs at least three periods: 52 us at 1.1 and 1.2 v,
* where the longest period, ctat at ff, 1.1 v, 70 degc with res and cap high, is near 11 us, and 44 us at
* 1.5 v, where the ctat period of a 3 sigma slow die at ff_hot comes near 8.5 us
.param t_phase = {vdd > 1.4 ? 44u : 52u}

* then the same transient holds the outputs with run low, so the self-biased loops keep their running state:
* both at vh/2, then the ctat output at vh + 60 mV while sel steers it to the dump, then the ptat output likewise.
* The output on the ramp's side stays at vh/2, because with the ramp held above vth the comparator and the
* reset oscillate on some dies. Each top is reached over 10 us, which disturbs vth less than a step, and
* every hold lasts 30 us and is read over its last 5 us.
.param t_hold = {2*t_phase}
.param t_ctat_top = {t_hold + 30u}
.param t_ctat_end = {t_ctat_top + 40u}
.param t_sel = {t_ctat_end + 2u}
.param t_ptat_top = {t_sel + 1u}
.param t_stop = {t_ptat_top + 40u}

* supplies and enable, high from the start so that the operating point holds the running loops
vanalog vdda 0 {vdd}
vlogic vddd 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source enable 10k

* ctat phase, then ptat phase with run low for 2 us, then the holds, 2 ns edges through 10 kohm
vsel sel_source 0 pwl(0 0 {t_phase} 0 {t_phase+2n} {vdd} {t_sel} {vdd} {t_sel+2n} 0)
vrun run_source 0 pwl(0 0 2u 0 {2u+2n} {vdd} {t_phase} {vdd} {t_phase+2n} 0 {t_phase+2u} 0 {t_phase+2u+2n} {vdd}
+ {t_hold} {vdd} {t_hold+2n} 0)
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

* outputs held after the monitor's pass switches as the ramp sees them, at vh/2 with lift at 0 and at
* vh + 60 mV with lift at 1, through 1 ohm once held and 1 tohm while the oscillator runs (under 1 pa).
* The operating point takes the dc values, both outputs held at vh/2.
vheld held 0 dc 1 pwl(0 0 {t_hold} 0 {t_hold+2n} 1)
vlift_ctat lift_ctat 0 dc 0 pwl(0 0 {t_ctat_top} 0 {t_ctat_top+10u} 1 {t_ctat_end} 1 {t_ctat_end+2u} 0)
vlift_ptat lift_ptat 0 dc 0 pwl(0 0 {t_ptat_top} 0 {t_ptat_top+10u} 1)
bhold_ptat hold_ptat 0 v = v(xtop.vth)*(1 + v(lift_ptat))/2 + 0.06*v(lift_ptat)
bhold_ctat hold_ctat 0 v = v(xtop.vth)*(1 + v(lift_ctat))/2 + 0.06*v(lift_ctat)
bgrip_ptat steered hold_ptat i = v(steered, hold_ptat)*(1e-12 + v(held))
bgrip_ctat xtop.ictat_steered hold_ctat i = v(xtop.ictat_steered, hold_ctat)*(1e-12 + v(held))

.csparam vdd = {vdd}
.csparam t_phase = {t_phase}
.csparam t_ctat_top = {t_ctat_top}
.csparam t_ctat_end = {t_ctat_end}
.csparam t_stop = {t_stop}

* at the default reltol the mean current moved by up to 0.3% with the time step
.options method=gear reltol=1e-4

.control
set num_threads=1
save osc_out xtop.ramp xtop.vth i(viptat) i(victat)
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

* held currents over the last 5 us of each hold and the 5 us before
let half_from = t_ctat_top - 5e-6
let half_early = t_ctat_top - 10e-6
let ctat_from = t_ctat_end - 5e-6
let ctat_early = t_ctat_end - 10e-6
let ptat_from = t_stop - 5e-6
let ptat_early = t_stop - 10e-6
meas tran ictat_half avg i(victat) from=$&half_from to=$&t_ctat_top
meas tran iptat_half avg i(viptat) from=$&half_from to=$&t_ctat_top
meas tran ictat_top avg i(victat) from=$&ctat_from to=$&t_ctat_end
meas tran iptat_top avg i(viptat) from=$&ptat_from to=$&t_stop
meas tran ictat_half_early avg i(victat) from=$&half_early to=$&half_from
meas tran iptat_half_early avg i(viptat) from=$&half_early to=$&half_from
meas tran ictat_top_early avg i(victat) from=$&ctat_early to=$&ctat_from
meas tran iptat_top_early avg i(viptat) from=$&ptat_early to=$&ptat_from

* the same die at its dc operating point with both outputs held at vh/2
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

* the held readings: the top drop of each output, how far each reading still moved over its last 10 us,
* and how far the dc operating point lies from the held transient at vh/2
let ctat_top_drop_pct = 100*(1 - tran1.ictat_top/tran1.ictat_half)
let ptat_top_drop_pct = 100*(1 - tran1.iptat_top/tran1.iptat_half)
let top_drop_pct = ctat_top_drop_pct
if ptat_top_drop_pct > top_drop_pct
  let top_drop_pct = ptat_top_drop_pct
end
let ctat_half_drift = abs(tran1.ictat_half/tran1.ictat_half_early - 1)
let ptat_half_drift = abs(tran1.iptat_half/tran1.iptat_half_early - 1)
let ctat_top_drift = abs(tran1.ictat_top/tran1.ictat_top_early - 1)
let ptat_top_drift = abs(tran1.iptat_top/tran1.iptat_top_early - 1)
compose drifts values ctat_half_drift ptat_half_drift ctat_top_drift ptat_top_drift
let hold_drift_pct = 100*vecmax(drifts)
compose shifts values abs(ictat_dc/tran1.ictat_half-1) abs(iptat_dc/tran1.iptat_half-1)
let op_shift_pct = 100*vecmax(shifts)
print top_drop_pct ctat_top_drop_pct ptat_top_drop_pct hold_drift_pct op_shift_pct
.endc
.end

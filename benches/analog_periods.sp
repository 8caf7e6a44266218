* khot_analog oscillator periods of each phase, sel, run and mon driven through the macro's logic pins

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_enable=2u t_run=50u t_sel=130u t_mon=200u t_stop=270u
.csparam t_run = {t_run}
.csparam t_ptat = {t_sel+4u}
.csparam t_sel = {t_sel}
.csparam t_monitor = {t_mon+4u}
.csparam t_mon = {t_mon}
.csparam t_stop = {t_stop}

* supplies
vanalog vdda 0 {vdd}
vlogic vddd 0 {vdd}

* logic pins through 10 kohm, 2 ns edges
* ctat from t_run, then run low for 4 us while sel moves to ptat, and again while mon rises with sel high
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
vrun run_source 0 pwl(0 0 {t_run} 0 {t_run+2n} {vdd} {t_sel} {vdd} {t_sel+2n} 0 {t_sel+4u} 0 {t_sel+4u+2n} {vdd}
+ {t_mon} {vdd} {t_mon+2n} 0 {t_mon+4u} 0 {t_mon+4u+2n} {vdd})
vsel sel_source 0 pwl(0 0 {t_sel} 0 {t_sel+2n} {vdd})
vmon mon_source 0 pwl(0 0 {t_mon} 0 {t_mon+2n} {vdd})
renable enable_source enable 10k
rrun run_source run_in 10k
rsel sel_source sel_in 10k
rmon mon_source mon_in 10k

xmacro vdda vddd 0 enable sel_in run_in mon_in osc_out khot_analog

* osc loaded by the control's input inverter
xosc_load osc_out 0 0 vddd vddd osc_load sky130_fd_sc_hd__inv_1

.options method=gear

.control
set num_threads=1
save osc_out
tran 50n $&t_stop 0 50n
let half = 0.5*@vlogic[dc]

* five periods in each phase, after the first two; a phase that ends before its eighth period prints nothing
meas tran ctat_first when osc_out=half rise=3 td=$&t_run
meas tran ctat_last when osc_out=half rise=8 td=$&t_run
meas tran ptat_first when osc_out=half rise=3 td=$&t_ptat
meas tran ptat_last when osc_out=half rise=8 td=$&t_ptat
meas tran monitor_first when osc_out=half rise=3 td=$&t_monitor
meas tran monitor_last when osc_out=half rise=8 td=$&t_monitor
let period_ctat_us = 1e6*(ctat_last - ctat_first)/5
let period_ptat_us = 1e6*(ptat_last - ptat_first)/5
let period_monitor_us = 1e6*(monitor_last - monitor_first)/5
let ratio = period_ctat_us/period_ptat_us
let ratio_monitor = period_ctat_us/period_monitor_us
if ctat_last < t_sel
  print period_ctat_us
else
  echo "error: fewer than eight ctat periods before sel rises"
end
if ptat_last < t_mon
  print period_ptat_us ratio
else
  echo "error: fewer than eight ptat periods before mon rises"
end
print period_monitor_us ratio_monitor
.endc
.end

oscillator periods with the real core
.include corner.spice
.include circuits.spice
.include stdcells.spice

vanalog vdda 0 {vdd}
vlogic vddd 0 {vdd}
venable enable 0 {vdd}

* run rises at 150 us once the loops have settled, sel moves to ptat at 300 us with run low for 4 us
vsel sel_src 0 pwl(0 0 300u 0 300.002u {vdd})
vrun run_src 0 pwl(0 0 150u 0 150.002u {vdd} 300u {vdd} 300.002u 0 304u 0 304.002u {vdd})
rsel sel_src sel_in 10k
rrun run_src run_in 10k
vmon mon_src 0 0
rmon mon_src mon_in 10k
xtop vdda vddd 0 enable sel_in run_in mon_in osc_out ptat_return ctat_return iptat ictat iptat ictat
+ steered steered khot_top
vptat_return ptat_return 0 0
vctat_return ctat_return 0 0

* reference core at dc, outputs held at mid-swing of the ramp
vreference vddr 0 {vdd}
xref_core vddr 0 ref_en ref_en_b ref_iptat ref_ictat ref_ith ref_ibias ref_ptat_gate ref_ctat_gate
+ ref_ptat_drive ref_ctat_drive ref_ptat_bias ref_ctat_bias 0 0 khot_core
xref_startup vddr 0 ref_en ref_en_b ref_ptat_gate ref_ctat_gate ref_ptat_drive ref_ctat_drive
+ ref_ptat_bias ref_ctat_bias khot_startup
rref_en vddr ref_en 10k
rref_en_b ref_en_b 0 10k
xref_threshold ref_ith ref_threshold_mid 0 sky130_fd_pr__res_high_po w=0.35 l=1500
xref_threshold2 ref_threshold_mid 0 0 sky130_fd_pr__res_high_po w=0.35 l=1500
eref_iptat ref_iptat 0 ref_ith 0 0.5
eref_ictat ref_ictat 0 ref_ith 0 0.5
xref_comp vddr 0 ref_en ref_en_b ref_ith ref_ith ref_ibias ref_cmp khot_comp

.option method=gear

.control
set num_threads=1
save osc_out xtop.ramp xtop.vth xtop.cmp xtop.xtiming.rst i(eref_iptat) i(eref_ictat)
tran 20n 450u 0 20n
let half = 0.5*@vanalog[dc]

* ten periods in each phase, osc rising to osc rising
meas tran tc1 when osc_out=half rise=3 td=150u
meas tran tc2 when osc_out=half rise=13 td=150u
meas tran tp1 when osc_out=half rise=5 td=310u
meas tran tp2 when osc_out=half rise=15 td=310u
let t_ctat_us = 1e6*(tc2 - tc1)/10
let t_ptat_us = 1e6*(tp2 - tp1)/10
let ratio_osc = t_ctat_us/t_ptat_us

* settling check, the next five ctat periods against the first five
meas tran tc3 when osc_out=half rise=8 td=150u
let ratio_ctat_settle = (tc2 - tc3)/(tc3 - tc1)

* dc ratio of the reference core
meas tran ip avg i(eref_iptat) from=150u to=450u
meas tran ic avg i(eref_ictat) from=150u to=450u
let ratio_ref = ip/ic
let ratio_error_pct = 100*(ratio_osc/ratio_ref - 1)

* ramp slopes between 0.4 and 0.8 of the threshold in one period, clear of the recovery after reset
meas tran vth_level find xtop.vth at=$&tc1
let slope_lo = 0.4*vth_level
let slope_hi = 0.8*vth_level
meas tran sc_a when xtop.ramp=$&slope_lo rise=1 td=$&tc1
meas tran sc_b when xtop.ramp=$&slope_hi rise=1 td=$&sc_a
meas tran sp_a when xtop.ramp=$&slope_lo rise=1 td=$&tp1
meas tran sp_b when xtop.ramp=$&slope_hi rise=1 td=$&sp_a
let slope_ratio = (sc_b - sc_a)/(sp_b - sp_a)

* dead time, threshold crossing to the end of the reset, in the fifth period of each phase
meas tran xc when xtop.ramp=xtop.vth rise=5 td=150u
meas tran rc when xtop.xtiming.rst=half fall=1 td=$&xc
meas tran xp when xtop.ramp=xtop.vth rise=5 td=310u
meas tran rp when xtop.xtiming.rst=half fall=1 td=$&xp
let dead_ctat_ns = 1e9*(rc - xc)
let dead_ptat_ns = 1e9*(rp - xp)
* fixed time common to both phases, from the periods and the ramp slopes
let rate_ctat = 1/(sc_b - sc_a)
let rate_ptat = 1/(sp_b - sp_a)
let dead_fit_ns = 1e3*(t_ctat_us*rate_ctat - t_ptat_us*rate_ptat)/(rate_ctat - rate_ptat)

* osc pulse and comparator pulse in the same periods
meas tran oc_on when osc_out=half rise=1 td=$&xc
meas tran oc_off when osc_out=half fall=1 td=$&xc
meas tran op_on when osc_out=half rise=1 td=$&xp
meas tran op_off when osc_out=half fall=1 td=$&xp
let osc_width_ns = 1e9*(oc_off - oc_on)
let osc_width_ptat_ns = 1e9*(op_off - op_on)
meas tran cc_on when xtop.cmp=half rise=1 td=$&xc
meas tran cc_off when xtop.cmp=half fall=1 td=$&xc
meas tran cp_on when xtop.cmp=half rise=1 td=$&xp
meas tran cp_off when xtop.cmp=half fall=1 td=$&xp
let cmp_width_ns = 1e9*(cc_off - cc_on)
let cmp_width_ptat_ns = 1e9*(cp_off - cp_on)
let delay_ctat_ns = 1e9*(cc_on - xc)
let delay_ptat_ns = 1e9*(cp_on - xp)

* ramp level 5 ns after release, shows any kick left by the reset
let tkc = rc + 5n
let tkp = rp + 5n
meas tran kick_c find xtop.ramp at=$&tkc
meas tran kick_p find xtop.ramp at=$&tkp
let release_ctat_mv = 1e3*kick_c
let release_ptat_mv = 1e3*kick_p

print t_ctat_us t_ptat_us ratio_osc ratio_ref ratio_error_pct slope_ratio ratio_ctat_settle
print delay_ctat_ns delay_ptat_ns dead_ctat_ns dead_ptat_ns dead_fit_ns
print osc_width_ns osc_width_ptat_ns cmp_width_ns cmp_width_ptat_ns release_ctat_mv release_ptat_mv
.endc
.end

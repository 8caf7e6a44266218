Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and hand calculation from the kit's model files. No circuit was
simulated in that review. A second reading of the plan added one case on the
conversion sequence. Each case below is kept with its fix and with the bench or
run that covers it. Where the covering bench belongs to a part that is not built
yet, the case says so and stays on the pending list of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A threshold made from an IPTAT copy lets the CTAT period follow the
       ratio and both passive corners. At ff_hot the period grows 1.5 to 2
       times, so a 32-period conversion takes 0.6 to 0.8 ms against the
       specification's 0.6 ms.
     - serious
     - The threshold is an ICTAT copy across res_high_po, so the CTAT period
       is C times R_th times a mirror ratio and follows the passives alone
       (6 us at tt, 7.8 us at ff_hot).
     - conversion_time at every corner in the convert bench, and the
       project's row conversion_time_samples at ff_hot. The crossing of ff,
       70 degC and 1.1 V with res and cap high is in the crossings record
       (0.479 ms).
   * - 2
     - A typical ratio of 1.0 leaves 1.30 LSB/degC at ss_cold and 0 degC, so
       quantization takes about 1.1 degC of the 3 degC trim error and a
       residual near its limit leaves nothing for mismatch.
     - serious
     - The output mirrors set the ratio to 1.1 to 1.2 at tt, 27 degC, giving
       at least 1.45 LSB/degC at ss_cold. The trim error is budgeted term by
       term with the fit residual held to 1.2 degC.
     - resolution and residual at every corner (core_temp), and trim_error
       from the model of 1,000 dies at every corner.
   * - 3
     - The last CTAT edge reaches the logic 2 to 3 clocks late. A further CTAT
       edge already in the synchroniser when sel changes would end ptat_warm
       at once and open the PTAT window at the ramp start, losing up to 1 LSB.
     - serious
     - ptat_warm holds run low for four clocks and discards every edge seen
       meanwhile. The shortest period (2.1 us, PTAT at ff_hot) is longer than
       that hold.
     - function_corners (convert), and the logic bench case that moves a
       stale CTAT edge from 1.45 clocks before to 1.95 clocks after the end of
       ctat_count. The planted fault ptat_warm_keeps_stale_edge must fail it.
   * - 4
     - A reference core without its own start-up and supply can sit in its
       zero-current state for the whole run, and once running it adds to the
       analog power. Any bench of khot_core alone has the same second
       solution.
     - serious
     - The reference core in the convert bench has its own khot_startup and
       supply source outside the analog power. Every bench that holds
       khot_core holds khot_startup and writes both loop currents, and a loop
       current under 1 nA voids the figure.
     - convert, core_temp, core_supply, startup and loops, each printing both
       loop currents.
   * - 5
     - A start during the settle wait was dropped while done stayed low, a
       start held high restarted at once, and a window change during a
       conversion was ignored without a sign.
     - serious
     - start is taken on a synchronised rising edge, a request during the wait
       is held, done falls on every accepted start and rises when n is
       loaded, and window is sampled when a start is accepted.
     - The logic bench cases: a start at several points of the settle
       wait, a start held high, and a start with the window changed during a
       conversion.
   * - 6
     - A diode chain whose released current is under 1 nA at ff_hot carries
       only picoamps at ss_cold. That can start the loops from a supply ramp
       by coupling, but not after enable rises on a steady supply.
     - serious
     - Each loop releases the chain through its own series switch, so the
       chain carries nanoamps while active. The startup bench restarts the
       loops by enable at every corner.
     - startup (30 mismatch samples at ss_cold), startup_corners,
       startup_release, and the project's restart row.
   * - 7
     - Without power-down in the comparator and timing block, the comparator
       output floats when the core is off, and the output buffer can sit at
       mid-rail drawing tens of microamps at ff_hot.
     - serious
     - enable reaches every analog block, and the comparator stages and the
       output buffer are clamped to a rail in power-down.
     - powerdown_na of the startup bench, held by the project's power-down
       row.
   * - 8
     - The comparator delay and reset time add a fixed time to both periods
       and do not cancel. The code moves by N(td/Tctat)(1 - ratio), about
       0.8 LSB at W = 32 for 100 ns at ff_hot.
     - minor
     - The dead time is held under 1% of the CTAT period at every corner,
       and the model takes the reset time and the ramp time of each phase
       from its own oscillator deck at each corner.
     - function_corners (convert), the model's oscillator deck, and the
       agreement row.
   * - 9
     - M saturating at 4095 with W = 256 and a slow oscillator gave a code 6%
       low that read as valid.
     - minor
     - Any saturated counter ends the conversion with n = 0.
     - The logic bench case with an oscillator too slow for the counters.
   * - 10
     - The shortest period was named as PTAT at ff_hot, but with the old
       threshold it was CTAT at ss_cold.
     - minor
     - Recomputed with the ICTAT threshold: the shortest is the PTAT period at
       ff, 70 degC with res and cap low, 2.1 us, above 1.5 clocks.
     - function_corners at ss_cold and ff_hot, and the convert runs of the
       crossings record. The timing capacitor has since shrunk to 26 by 26
       um, which brings the shortest period to about 1.8 us.
   * - 11
     - A start raised during the settle wait was accepted in ready one clock
       after done first rose. done then pulsed high for one clock with the
       reset value n = 0, which a host reading done's rising edge takes as a
       timed-out result.
     - serious
     - A start held over the settle wait goes straight to ctat_warm with done
       kept low, so done first rises when that conversion loads n.
     - The control logic carries the fix. A directed Icarus case among the
       unit tests (a start during the wait, done must first rise with a
       conversion's n) runs in CI, and the logic bench repeats it at several
       points of the wait.

The review left four choices to the design: the CTAT loop topology, the
comparator's hysteresis scheme, the mid-swing held by the DC benches, and the
loop nodes that the stability bench drives. The circuit descriptions give each.

Review of the first cut
-----------------------

The first cut was read again after it converted at every corner, with the
shortest simulation that shows each fault. The cases below were found there,
and each has a run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - A start-up whose PTAT injection never releases (hold device 8 um
       wide instead of 0.42 um) passed the start-up rows at ss_cold with
       the PTAT loop 23% above its operating point, because the settle
       figure only asked that the loops stop moving and the released share
       was judged at ff_hot alone.
     - serious
     - A loop counts as settled only once both loop currents hold still and
       the start-up current, the only way the start-up reaches a loop, has
       fallen under 1% of the PTAT loop. A start-up that never releases
       reports the whole window, which exceeds the limit. The released
       share is the worse of the ramp and the restart in every run.
     - startup, startup_corners and restart; the project's rows
       release_corners (every corner) and release_samples (30 samples at
       ss_cold); the planted fault startup_hold_wide, which
       release_corners must catch.
   * - 13
     - The convert bench compared the code with a second, separate core,
       which mismatch alone moves by up to 2.6 LSB, so a real error of the
       other sign could hide.
     - serious
     - The bench reads the converting core's own IPTAT and ICTAT through
       zero-volt sources at khot_top's core output ports, each averaged
       over the phase in which it charges the ramp. The reference core is
       gone.
     - function_typical and function_corners; the project's row
       function_samples (5 fixed mismatch seeds at tt).
   * - 14
     - The power-down figure was trapezoidal ringing that the window's
       average left over (1.76 nA at ff_hot where Gear gives 2.28 nA).
     - minor
     - Gear integration in every deck with switching edges.
     - powerdown (startup bench, Gear).
   * - 15
     - The dead time was about 190 ns at ss_cold, 4% of the CTAT period
       against the 1% planned, and 14 ns longer in the PTAT phase, which
       moved the ratio by +1.22% (about 2.7 LSB at W = 256). Most of it
       was the ramp losing its current near the threshold, because the
       0.42 um steering switches left the core's output no headroom at
       1.1 V and 0 degC, and the rest was a second comparator stage that
       slewed on 75 nA.
     - serious for the model window
     - 4 um steering switches, twice the comparator bias in both stages, a
       larger feed-forward capacitor and a 3 ns reset hold. The dead time
       was 33/38, 26/21 and 36/14 ns (CTAT/PTAT) at ss_cold, tt and
       ff_hot, under 1% of the CTAT period, and the part common to both
       phases within 10 ns (oscillator block bench with the real core, run
       while the core had 8/16 um mirror units). The comparator costs about 0.28 uW more at
       tt. The 20 ns phase difference at ff_hot is a slope-dependent lag
       that acts as a threshold offset and mostly cancels.
     - The oscillator block benches print delay_ctat_ns, delay_ptat_ns,
       dead_ctat_ns, dead_ptat_ns and dead_fit_ns at each corner;
       function_typical, function_corners and function_samples.
   * - 16
     - At sf, 1.2 V, 27 degC the CTAT loop had a second DC state, dead with
       its start-up released, because a dead loop's sense copy leaks enough
       to hold its sense node high and the hold is gated off once released.
       The core_temp sweep landed there at some temperatures.
     - serious
     - An ungated floor device of tens of picoamps on each sense node.
     - core_temp at every corner and at the ten crossings of the ranges
       (the crossings record).
   * - 17
     - A start raised within a clock of done let a PTAT pulse of the
       finished conversion, still in the synchroniser, end the next
       conversion's ctat_warm. The CTAT window then opened at that stale
       edge and the count came out one LSB high, in 2 of 12 such
       conversions of the logic bench.
     - minor
     - ctat_warm ignores edges detected in its first four clocks, as
       ptat_warm does at the other change of phase.
     - The logic bench case of a start right after done.
   * - 18
     - The model's first oscillator deck fed the timing block from ideal
       current sources, which lack the capacitance of the core's mirror
       outputs. The ramp carries that capacitance through the output
       switches, more on the PTAT side, so the model read 37 where the
       whole circuit converted to 36 at tt (agreement +1.0 LSB).
     - serious for the agreement row
     - The model's oscillator deck holds the real core, as the whole
       circuit does.
     - agreement (+0.21 LSB at tt); the planted fault
       top_currents_swapped, which the agreement row must catch.

Review of the built specification
---------------------------------

The built design was read again for the tails that a production lot brings,
with short runs outside CI: DC sweeps of the extracted core's output currents
against their drain voltage at ss_cold, the comparator's DC trip over mismatch
seeds, and the model's nominal curves at each corner.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - The one-point trim took the nominal curve of the corner it was
       judged at, which a production test cannot know, so the printed
       1.8 to 2.0 degC was optimistic.
     - serious
     - The model scales one stored typical curve (tables/typical_curve.csv,
       written by the curve bench at tt) at every corner. The model at 1.2 V
       then gives 2.78, 5.63 and 8.86 degC at tt, ss_cold and ff_hot (all four
       analog blocks extracted, make signoff of 2026-12-22), against 2.78,
       3.02 and 1.85 degC on each corner's own curve, so the stretch row
       misses until a process monitor tells the trim which curve to use.
     - the one-point stretch row; the rebuilt check on the stored table.
   * - 20
     - The comparator's 2/0.5 um input pair and 1/0.5 um load gave about
       22 mV sigma of offset, which stretches the CTAT period by Vos/VH and
       made about 1.6% of dies miss the 0.6 ms conversion time at ff_hot.
     - serious
     - Two 10/1 um pair units and two 2/2.5 um load units a side, with the
       lag that they add taken back in the first stage: 3.4 to 3.6 mV sigma
       over 30 samples at each corner (extracted comparator). The heavier
       ramp load is offset by a 21 by 21 um timing capacitor. The conversion
       time at ff_hot over 30 mismatch samples is 0.404 ms mean and 0.429 ms
       at 3 sigma.
     - comp_offset and comp_trip in signoff/khotsense.toml, the offset row
       of signoff/khot_comp.toml, and conversion_time_3sigma (the headroom
       bench's periods of each die through the control's sequence, 30
       samples at ff_hot).
   * - 21
     - At ss_cold the core's 1/0.5 um output switches starved the CTAT
       current from about 45 mV above VH, so a die whose trip lay there read
       high in ratio, and no row compared the oscillating current with the
       DC one.
     - serious
     - 6/0.5 um output switches: the drop at VH + 60 mV falls from 35% to
       1.3% (DC sweep of the extracted core, ss_cold).
     - ramp_headroom and ramp_top_drop, 30 samples at ss_cold.
   * - 22
     - Drawn and extracted, the comparator tripped 280 ns after the ramp
       crossed the threshold at ss_cold (17 ns with its schematic): its
       second-stage nets ran 50 um beside each other in the channel and n1
       carried twice the schematic's capacitance. On the 2.8 us PTAT period
       at ff_hot the dead time made the 32-period code read 2.4 LSB low,
       outside the specification's 2 LSB.
     - serious
     - The second stage, gate and driver moved to the lower band with their
       nets on the lowest channel tracks, and the feed-forward cap grew to
       32 um a side. The code now reads -1.25, -0.17 and -0.49 LSB at tt,
       ss_cold and ff_hot. The dead time is 28 to 46 ns at tt and ff_hot but
       107 to 116 ns at ss_cold, so the timing block's 1% rows stay missed
       after three recorded attempts.
     - function_corners and function_typical; dead_time_ctat and
       dead_time_ptat of signoff/khot_timing.toml, on the pending list.

Process monitor
---------------

The process monitor changed the current paths between the core and the timing
block. The cases below were found while it was built, by the benches named in
them; no separate review of its plan by readers outside the design was held.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 23
     - The monitor's pass switch sat in the PTAT path alone, and its channel
       charge rode on the ramp in the PTAT phase only: the whole-circuit code
       at tt moved from -1.25 to -2.27 LSB against 32 x IPTAT/ICTAT, outside
       the specification's 2 LSB, and -2.48 LSB at ff_hot.
     - serious
     - An identical pass switch in the CTAT path, drawn beside the first, and
       the four straps through the monitor drawn alike in pairs. The code at
       tt reads -1.28 LSB again (convert bench, every block extracted).
     - function_typical and function_corners; the note on the monitor pass
       switch's charge.
   * - 24
     - Judged against 32 x the mean monitor current over the mean ICTAT, the
       monitor conversion read +3.0 LSB at ff_hot, because the monitor current
       falls along each ramp and its path hangs other parasitics on the ramp
       than the CTAT path.
     - minor (the count is what the trim table stores)
     - The monitor conversion is judged against 32 x the mean CTAT period
       over the mean monitor period of the same run; the current figure is
       still printed.
     - monitor_function at every corner, and the model's rows monitor_table
       and curve_table, which hold the stored table to the signed-off circuit.
   * - 25
     - One monitor count follows the lvt NMOS threshold of the CTAT sensor,
       but b/a of the curve also follows the PMOS corner and the resistor
       corner. The one-point trim with the monitor leaves 2.85 to 2.90 degC
       at 3 sigma over a lot drawn across process and mismatch, inside the
       specification's 3.0 degC and outside the project's aim of 1.5 degC.
     - minor (the stretch row is met)
     - None yet. Three trim methods beside the kept line were tried and did
       no better; a second reading that follows the PMOS and resistor
       corners would be needed, and none has been designed.
     - trim_error_one_point (stretch); the note on the monitor trim's process
       residual.

Drawn oscillator and macro
--------------------------

The drawn comparator, timing block, macro and LEF were read again with short
runs (Design review of the khotsense plan, sections Review of the drawn
oscillator and macro, cases 18 to 20, and An integrator's reading of the
macro, case 22). The entries below give each case, what was changed and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - The headroom bench took the held states from a second operating
       point, which at ff_hot failed Newton, gmin and source stepping on 24
       of 30 samples. ngspice's transient fallback left the self-biased loops
       unsettled, and those dies read top drops from -150 to 78%. One sample
       at ss_cold, where ramp_top_drop binds, fell back too.
     - serious for the bench
     - The held states are reached in the same transient that ran the
       oscillator, each output lifted to VH + 60 mV in turn while the other
       stays at VH/2. The post of the headroom bench, and the model's own
       runs, void a run whose log shows the transient fallback. At ff_hot the
       top drop is now 0.76 to 0.80% over 30 samples and at ss_cold 1.35 to
       1.48%, and no run fell back (headroom bench, 30 samples at each
       corner, in the run of .ci/run on a clean clone of commit 00b36a0).
     - ramp_top_drop; the tests of the headroom post on a log with the
       fallback and on one without, and of the model's runs; the note on the
       headroom bench's held states.
   * - 27
     - The oscillator's ratio factor (period ratio over the core's DC current
       ratio) bowed by 0.68, 0.69 and 0.34% at tt, ss_cold and ff_hot against
       the line through 10 and 60 degC, because the feed-forward capacitor's
       lead grew with the logarithm of the ramp slope. The model drew no
       comparator mismatch.
     - serious for the performance
     - The feed-forward capacitor is gone. The timing capacitor is split in
       two halves, one charged through a lead resistor, so the ramp runs
       I x R ahead of the stored charge and the comparator trips a fixed time
       early. With 15 um halves and a 1.2 Mohm lead the bow was 0.011, 0.038
       and 0.100% (bow bench, every block extracted), but the ramp now ran
       35 to 38 mV past VH at ss_cold and ramp_headroom missed (0.330%); the
       halves grew to 17.1 um with a 0.9 Mohm lead, which gives a bow of
       0.013, 0.037 and 0.104% and ramp_headroom 0.165 to 0.255% (the note on
       the ramp headroom after the lead resistor). The model draws each die's comparator and timing block
       from 20 mismatch seeds and prints each term's share of the two-point
       error.
     - ratio_bow at every corner; trim_error with the oscillator varied; the
       notes on the oscillator's ratio bow, the model's oscillator mismatch
       and the two-point aim.
   * - 28
     - The LEF obstructed li1 to met2 over 85% of the macro and met5
       nowhere, so a router could cross the high-impedance trunk nets and a
       met5 strap could land above the timing capacitor.
     - serious for an integrator
     - A script rewrites Magic's LEF with li1 to met5 obstructed over the
       whole macro, leaving each pin's shape and its layer's spacing free.
       li1, met1, met2, met4 and met5 are covered in full and met3 over
       99.1%, pins included.
     - tests/test_lef.py, which rasterises the built LEF and requires at
       least 98% cover on every routing layer and every pin on the boundary;
       the note on the LEF's obstructions.
   * - 29
     - The datasheet and README openings read 3 uW as the whole sensor's
       draw; every power figure counts the analog supply alone.
     - minor
     - Both openings and the power section say so.
     - No run: the control's power is measured nowhere.

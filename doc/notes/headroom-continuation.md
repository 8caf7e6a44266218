# Headroom bench's held states from the running circuit

The headroom bench compares each output current while the oscillator runs with the same die's current with its outputs held. The top drop (ramp_top_drop) compares the current held at VH + 60 mV with the current held at VH/2. Both held states are now reached in the transient that ran the oscillator, so the self-biased loops keep their running state, and a run whose log shows ngspice's transient fallback for an operating point is void.

## Cause

The bench read the top drop from a second `op` with both outputs held at VH + 60 mV. At ff_hot that operating point failed Newton, gmin stepping and source stepping on 24 of 30 samples. ngspice then printed `Note: Transient op started` and took the end of a short transient as the operating point, and those dies read top drops from -150.4 to 78.1%, while the 6 that converged read 0.776 to 0.794%. At ss_cold one sample of 30 fell back (sample 5, 1.252%).

A DC sweep of the hold from VH/2 upwards does not help. The sign-off runs ngspice in its HSPICE compatibility mode (`ngbehavior=hsa`), and in that mode every point of a `dc` sweep started gmin stepping afresh, even with the hold's gain stepped by 1e-6 (ff_hot, nominal die, extracted, the bench's deck run by hand with a DC sweep in place of the second operating point). The same sweep without that mode solved each point from the one before.

With both outputs held at the top and sel low, the CTAT output also drives the ramp through its 4 um steering switch, against the 1 um reset switch that run low turns on. Held like this for 60 us at the end of the bench's transient (extracted, run by hand), ff_hot sample 17 (78.1% from the fallback) did not settle, and its output currents oscillated with a period of about 0.32 us and spikes of several hundred nA. Sample 13 and ss_cold sample 10 settled to the currents of their converged operating points.

## Fix

After the two oscillating phases, the same transient drives run low and holds the outputs through 1 ohm:

| Interval | Held outputs | sel |
|---|---|---|
| 30 us | both at VH/2 | high |
| 10 us lift, 30 us hold | CTAT at VH + 60 mV, PTAT at VH/2 | high, so CTAT goes to the dump |
| 2 us lift back, 1 us | both at VH/2 | falls to low |
| 10 us lift, 30 us hold | PTAT at VH + 60 mV, CTAT at VH/2 | low, so PTAT goes to the dump |

The output on the ramp's side always stays at VH/2. The hold follows the live vth, as before. Each current is averaged over the last 5 us of its hold, and the top drop of each output is taken against the VH/2 hold of the same transient. The DC operating point at VH/2 is kept for current_error_pct, with vheld's dc value holding both outputs there.

The bench prints two more figures. hold_drift_pct is the largest change of a held current between the last two 5 us windows. op_shift_pct is the larger difference between the DC operating point and the transient held at VH/2.

`python3 -m khotsense.post headroom` reads run.log and fails a run if any line holds `Transient op started`. This covers the transient's initial point as well as the operating point at VH/2. It also fails a run whose log lacks top_drop_pct or is missing. The message ngspice-45 prints was taken from the old deck's ff_hot runs (tests/cases/headroom_fallback.log, sample 1, which read a plausible 0.918%).

## Figures

Both sets of runs are `signoff sim signoff/khotsense.toml headroom --samples 30` at each corner, on the extracted design of commit 81d6cf1. The runs before used the previous deck. The runs after used this deck and ran the post after every run. No run after the change was void.

| Figure | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| Operating points from the fallback | 1 of 30 | 0 | 24 of 30 | 0 |
| top_drop_pct | 1.252 to 1.479% | 1.348 to 1.480% | -150.4 to 78.1% | 0.759 to 0.798% |
| PTAT top drop | | 1.348 to 1.480% | | 0.693 to 0.732% |
| CTAT top drop | | 1.262 to 1.399% | | 0.759 to 0.798% |
| current_error_pct | 0.035 to 0.227% | 0.041 to 0.241% | 0.256 to 0.380% | 0.225 to 0.376% |
| conversion_est_ms, 3 sigma | 0.2631 | 0.2631 | 0.4397 | 0.4397 |
| hold_drift_pct | | at most 0.0001% | | 0.0039 to 0.0043% |
| op_shift_pct | | at most 0.0004% | | at most 0.0005% |

ramp_top_drop at ss_cold is met at 1.480% (sample 10). The 29 ss_cold dies that converged before agree within 0.0004 points, and sample 5 now reads 1.400%. At ff_hot the 6 dies that converged before read 0.0033 to 0.0036 points higher, the part of the CTAT hold that had not settled (see hold_drift_pct). Sample 17 reads 0.783%.

The operating points at VH/2 are unchanged to 1e-8, but the oscillating averages of the same dies moved with the new deck, by up to 0.024 points of current_error_pct at ss_cold and 0.115 points at ff_hot. ramp_headroom is judged at ss_cold, where its worst is 0.241% (sample 29).

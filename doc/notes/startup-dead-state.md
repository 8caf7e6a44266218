# A dead loop with its start-up released

At sf, 1.2 V, 27 degC the core_temp sweep found the CTAT loop at 0.07 nA at 49 degC and a few other points (core_temp, schematic and extracted core alike, run at the crossings). A sweep started at 47 degC stayed there over the whole range. In that state ctat_gate sat at 0.99 V and ctat_drive at 0.02 V, yet ctat_sense was at 1.16 V and the chain was released.
The hold that pulls a sense node low is gated by the same loop's run signal, so once the sense node is high nothing pulls it down again. With the loop dead, the sense copy only leaks (VSG about 0.2 V), and at sf that leakage was enough to keep the node high. The loop then had a second DC state with its start-up released, which the transient start-up never met because the sense nodes start low.
Each sense node now has an ungated floor device (nfet_01v8, 0.42/4 um for PTAT from the CTAT sensor gate, 0.42/16 um for CTAT from the beta multiplier gate), tens of picoamps against the 4 nA that a running loop's sense copy gives. The sweep at sf now runs on the live branch at every point (residual 0.95 degC), and every core_temp and startup run at the three corners and the ten crossings holds its rows (schematic). The floors raise the released share from 0.03 to 0.06% to 0.12 to 0.24%, and the settle time at ss_cold from 155.7 to 162.7 us, because the release now waits for the sense copy to overcome the floor (startup, schematic, with the 8/16 um mirror units of the second sizing attempt in the note on the ratio spread).

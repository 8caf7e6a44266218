# Start-up released before the loops ran

The first start-up left the PTAT loop at 1 to 4 nA for more than 100 us at tt and ss_cold (schematic, startup deck with stand-in loads).
Two causes added up. The sense node rose with the supply ramp through the sense PMOS drain junction and the release switch gate, so the release switch was half open before any loop current flowed, and a leakage-sized hold let a few nanoamps of loop current release the chain. The mirror gates then carry 7 to 9 pF, which a few nanoamps slew at about 1 mV/us.
The fix puts a 4 by 4 um MOS capacitor on each sense node, holds the sense node low with a copy of the other loop's current gated by the chain, and drives the release through a CMOS inverter, so the release snaps once the sense copy wins. The injection now charges the loop's high-impedance node directly through an injection mirror of the chain.
Settling is 110 us at tt and 130 us at ss_cold (startup, stand-in loads).

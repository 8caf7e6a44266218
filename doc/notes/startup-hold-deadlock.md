# Start-up hold that never let go

After enable went low and high again at ff_hot, both sense nodes stayed near 0 V and the chain kept drawing 9 uA (schematic, startup deck with stand-in loads, ff_hot).
Each hold was a copy of the other loop's NMOS bias, and each injection raised that bias, because the injected current is sunk by the other loop's sensing device. With a chain of micro-amps at 1.5 V the holds grew faster than the sense copies.
A 5 um long enable device now limits the start-up to about 1.2 uA at its peak at ff_hot, and the inverter on the sense node removes the hold as soon as the sense copy wins. The restart settles in 35 us at ff_hot (startup, stand-in loads).

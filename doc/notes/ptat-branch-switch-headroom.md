# Series switch in the PTAT branch

An nfet_01v8 switch between the PTAT mirror and its NMOS diode, meant to cut mirror leakage in power-down, dropped 0.58 V at ss_cold and left the mirror 0.1 V of VDS. The PTAT current fell 6% at 0 degC and 1.1 V, and the fit residual rose to 3.3 degC (schematic, temperature sweep in the run folder, ss_cold at 1.1 V).
The cause is the switch's gate overdrive, which is only the supply less the diode voltage, about 0.68 V, near the threshold of the standard device at the slow corner.
The switch was removed. The loop nodes are pulled to the rails in power-down instead, and series switches stay only on the output copies, whose drains sit near vss.

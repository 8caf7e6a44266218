# Power-down current from trapezoidal ringing

The power-down current of the startup bench was ringing of the trapezoidal method. After the enable edge the analog current alternated by 0.5 to 3.2 uA from one time step to the next, and the printed figure was what the window's average left of it (1.76 nA at ff_hot where Gear integration gives 2.28 nA, and 1.77 nA at ff, 0 degC where Gear gives 0.10 nA).
Every deck with switching edges (startup, loops, convert and the block benches) now sets Gear integration. The startup bench reads 0.10 nA at tt, 0.09 nA at ss_cold and 1.25 nA at ff_hot (startup, schematic core with 8/16 um mirror units, a sizing since dropped). With the present 8/8 um units and the drawn core and start-up extracted it reads 0.10 nA at ss_cold (startup, 30 samples).

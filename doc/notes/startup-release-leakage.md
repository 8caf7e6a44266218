# Start-up current after release

Two released states drew more than the 1% of IPTAT that the specification allows at ff_hot (schematic, startup deck with stand-in loads).
With the injection PMOS source on the released chain, the drive node fed current back through it and the chain diodes to vss, about 0.5 nA at tt. With the injection PMOS source on the enabled supply, its own leakage at VSG = 0 (pfet_01v8_lvt, 8/4 um) was 1.2 nA at ff_hot, 2% of the loop current.
The fix places a pfet_01v8 pass switch, gated by the sense node, between the enabled supply and the injection source. The standard device's leakage is about 35 pA at ff_hot, and the released share is 0.06% there (startup, stand-in loads).

# Wire-load capacitor on a misnamed net

After estimated wire loads were added to the start-up, the temperature sweep of the core read a code that fell with temperature and jumped by 150 codes between neighbouring points (core_temp, schematic, tt).
Two of the capacitors named nets that do not exist in khot_startup, so each made a new node held by nothing but a capacitor. A DC sweep leaves such a node floating, and the solver settled on different states at each temperature.
The capacitors now sit on the real sense nets, and the sweep reads a residual of 0.51 degC again. A net that appears once in a subcircuit is a sign of this fault.

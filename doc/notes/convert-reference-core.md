# Code compared with a second core

The convert bench compared the code with 32 x IPTAT/ICTAT of a separate reference core at DC. With mismatch the two cores differ by up to 7% in ratio, which moves the code by up to 2.6 LSB with a perfect conversion and can hide a real error of the other sign.
The bench now reads the converting core's own output currents through zero-volt sources between the core and the oscillator, which khot_top brings out as ports for that purpose. ICTAT is averaged over the CTAT phase (run rising to sel rising) and IPTAT over the PTAT phase (run rising again to done), so each current is taken while it charges the ramp. The reference core and its supply are gone, which also shortens the run.
With the first comparator and 8/16 um mirror units the code error at tt read -0.90 LSB (n = 37 against 37.90) where the old comparison printed -0.25 LSB (convert, tt), the difference being the dead time and the truncation of the count, which the old reference hid. With the present design it reads -0.23, -1.21 and -0.37 LSB at tt, ss_cold and ff_hot (convert, drawn core extracted). The conversion runs with five fixed mismatch seeds at tt as a row of the project's own.

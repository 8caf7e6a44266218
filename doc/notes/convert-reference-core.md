# Code compared with a second core

The convert bench compared the code with 32 x IPTAT/ICTAT of a separate reference core at DC. With mismatch the two cores differ by up to 7% in ratio, which moves the code by up to 2.6 LSB with a perfect conversion and can hide a real error of the other sign.
The bench now reads the converting core's own output currents through zero-volt sources between the core and the oscillator, which khot_top brings out as ports for that purpose. ICTAT is averaged over the CTAT phase (run rising to sel rising) and IPTAT over the PTAT phase (run rising again to done), so each current is taken while it charges the ramp. The reference core and its supply are gone, which also shortens the run.
At tt the code error is now -0.90 LSB (n = 37 against 37.90) where the old comparison printed -0.25 LSB (convert, tt). The difference is the dead time and the truncation of the count, which the old reference hid. The conversion runs with five fixed mismatch seeds at tt as a row of the project's own.

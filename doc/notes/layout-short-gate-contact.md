# Gate contacts of short devices in the drawn timing block

The first DRC of the drawn timing block (`signoff run` of a configuration holding only khot_timing, `--only drc,lvs,pex`) found licon.1 and licon.8 (Magic, 32 and 44 places) and m1.2 and met1.2 (KLayout 16, Magic 37) on every 0.15 and 0.25 um gate. The shared unit drew the gate poly only as long as the gate, so a 0.17 um gate licon stuck out of a 0.15 um poly. Its source and drain met1 strips, 0.32 um tall, were then 0.12 um apart across the gate. No device of khot_core or khot_startup is shorter than 0.5 um, so neither had shown it.

A gate shorter than 0.33 um now gets a poly pad 0.33 um tall under its licon, which gives the 0.08 um of licon.8a in y, and its strips are 0.26 um tall, which still holds 0.055 um of met1 around each via. A first pad of 0.27 um met licon.8 but not licon.8a (64 places in Magic). The same run found capm.4 and m4.3 on the 7 by 7 um stretcher capacitor, whose last row of via3 came within 0.1 um of the capm edge. The via3 rows of a plate are now centred on it with at least 0.3 um to each edge. Both decks then found no violation, and khot_core and khot_startup come out of the primitives unchanged, polygon for polygon.

# Macro LEF obstructing every routing layer

The LEF of khot_analog was written by Magic's `lef write -hide` alone, which obstructs only the layers that the cell draws, each over the extent of its own shapes. It obstructed nwell, li1 and met1 to met4, and left met5 open everywhere. Over li1 to met2 it stopped at the blocks, so the trunk bands above and below them, which carry ramp, vth, ith, iptat, ictat and ibias, were open as well. A router could then run signal wires over the high-impedance trunk nets, and a power grid could cross on met5 above the top plates of the timing capacitor and the feed-forward capacitor.

## Obstruction

Magic still writes the LEF (layout/khot_analog_lef.tcl, into build/layout/khot_analog_magic.lef), and layout/lef_obstruct.py then replaces the obstructions of li1 and met1 to met5 in build/layout/khot_analog.lef. Every such layer is obstructed over the whole macro, from the SIZE and ORIGIN that Magic wrote. On a pin's own layer the pin's shape is left out, together with a clearance of that layer's minimum spacing (0.3 um on met3), so that a wire reaching the pin at the macro's edge keeps its spacing to the obstruction. Metal of the layout that lies inside such a clearance, such as the continuation of a supply trunk past the end of Magic's pin shape, is kept under the obstruction, so every shape of the layout is still under a pin or an obstruction. The nwell obstruction, the pins with their uses, classes and antenna areas, and the SIZE are copied from Magic's LEF unchanged.

Cut layers are not obstructed, because no via can be placed where the metal on both of its sides is obstructed.

The script stops with an error when the macro box of the LEF differs from the GDS box, when a pin shape lies outside the macro, or when a pin has no shape on the macro's boundary.

## Cover

tests/test_lef.py reads the built LEF and requires, on each of li1 and met1 to met5, that the obstruction and pin rectangles cover at least 98% of the macro's SIZE. It also requires every pin to touch the boundary, and fails when the LEF is missing or cannot be read. The table gives the cover of the LEF that make layout built at commit 81d6cf1, where the macro is 590.3 x 380.0 um.

| Layer | Magic's LEF | Rewritten LEF |
|---|---|---|
| li1 | 83.7% | 100% |
| met1 | 84.8% | 100% |
| met2 | 84.0% | 100% |
| met3 | 98.0% | 99.1% |
| met4 | 99.1% | 100% |
| met5 | 0% | 100% |

The 0.9% left open on met3 is the clearance along the pin bars, which all run from the macro's left edge on met3. No gap there is wide enough for a met3 wire with its spacing on both sides.

With this LEF, `signoff run signoff/khot_analog.toml` passed on the design of that commit, its lef check finding no metal outside a pin or an obstruction.

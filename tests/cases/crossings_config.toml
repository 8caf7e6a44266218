# a cut-down configuration as scripts/crossings.py writes it, for tests/test_crossings.py
name = "khotsense_crossings"
kind = "models"
kit = "sky130"

[library]
cells = ["khot_core", "khot_startup"]
schematic = "circuits/{cell}.spice"

[[bench]]
name = "core_temp"
deck = "benches/core_temp.sp"

[[bench]]
name = "convert"
deck = "benches/convert.sp"

[[corner]]
name = "ss_1v5_0c"
process = "ss"
vdd = 1.5
temp = 0

[[corner]]
name = "tt_1v2_27c_rc_high"
process = "tt"
vdd = 1.2
temp = 27
res = "high"
cap = "high"

[[spec]]
name = "function_corners"
figure = "convert.code_error_lsb"
min = -2.0
max = 2.0
unit = "LSB"
about = "Code against the reference core."
corners = ["ss_1v5_0c"]
reason = "convert runs at the ss and ff crossings alone"

[[spec]]
name = "residual"
figure = "core_temp.residual_degc"
max = 2.0
unit = "degC"
about = "Largest residual of the two-point fit."
at = {vdd = 1.2}

[[spec]]
name = "resolution"
figure = "core_temp.resolution_degc"
max = 0.8
unit = "degC"
about = "Temperature step of one LSB."

[[spec]]
name = "residual_own_supply"
figure = "core_temp.residual_degc"
max = 2.0
unit = "degC"
about = "The figure of residual at the crossing's own supply, shown without a verdict."
stretch = true

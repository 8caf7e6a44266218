# a cut-down locked file for tests/test_crossings.py
kind = "models"
kit = "sky130"

[models]
no_liberty = "no timing view"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "function_typical"
figure = "convert.code_error_lsb"
min = -2.0
max = 2.0
unit = "LSB"
about = "Code against the reference core, typical"
corners = ["tt"]
reason = "held at typical here"

[[spec]]
name = "function_corners"
figure = "convert.code_error_lsb"
min = -2.0
max = 2.0
unit = "LSB"
about = "Code against the reference core, every corner"

[[spec]]
name = "residual"
figure = "core_temp.residual_degc"
max = 2.0
unit = "degC"
about = "Largest residual of the two-point fit"
at = { vdd = 1.2 }

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 200.0
unit = "us"
about = "Both loops settled, 30 mismatch samples"
corners = ["ss_cold"]
samples = 30
reason = "start-up is set at slow and cold"

[[spec]]
name = "startup_corners"
figure = "startup.settle_us"
max = 200.0
unit = "us"
about = "Both loops settled, every corner"

[[spec]]
name = "stability_ptat"
figure = "loops.ptat_overshoot_pct"
max = 20.0
unit = "%"
about = "Overshoot of the PTAT loop"

[[spec]]
name = "supply_shift"
figure = "core_supply.shift_degc"
max = 3.0
unit = "degC"
corners = ["tt"]
reason = "set at typical"

# a cut-down project configuration for tests/test_crossings.py
include = "tests/cases/crossings_project.limits.toml"

[library]
cells = ["khot_core", "khot_startup"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "khot_core"
layout = "build/layout/khot_core.gds"

[[bench]]
name = "convert"
deck = "benches/convert.sp"
minutes = 30

[[bench]]
name = "core_temp"
deck = "benches/core_temp.sp"

[[bench]]
name = "core_supply"
deck = "benches/core_supply.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "loops"
deck = "benches/loops.sp"

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"

[[bench]]
name = "comp_offset"
deck = "benches/comp_offset.sp"

[[bench]]
name = "bow"
command = "python3 -m khotsense.bow"
cell = ["khot_core", "khot_comp", "khot_timing"]

[[spec]]
name = "ratio_bow"
figure = "bow.bow_pct"
max = 0.2
unit = "%"

[[bench]]
name = "convert_monitor"
deck = "benches/convert_monitor.sp"
minutes = 30

[[spec]]
name = "monitor_function"
figure = "convert_monitor.code_error_lsb"
min = -2.0
max = 2.0
unit = "LSB"

[[spec]]
name = "ramp_headroom"
figure = "headroom.current_error_pct"
max = 0.3
unit = "%"
corners = ["ss_cold"]
samples = 30
reason = "least overdrive at ss_cold"

[[spec]]
name = "conversion_time_3sigma"
figure = "headroom.conversion_est_ms"
statistic = "3sigma"
max = 0.6
unit = "ms"
corners = ["ff_hot"]
samples = 30
reason = "longest at ff_hot"

[[spec]]
name = "comp_offset"
figure = "comp_offset.offset_mv"
statistic = "sigma"
max = 6.0
unit = "mV"
samples = 30
corners = ["tt", "ss_cold", "ff_hot"]
reason = "every corner"

[[spec]]
name = "comp_trip"
figure = "comp_offset.offset_mv"
min = -5.0
max = 5.0
unit = "mV"

[[spec]]
name = "ratio_spread"
figure = "core_temp.ratio_27c"
statistic = "sigma/mean"
max = 0.02
corners = ["tt"]
samples = 30
reason = "mismatch at typical"

[[spec]]
name = "powerdown"
figure = "startup.powerdown_na"
max = 10.0
unit = "nA"
about = "Analog supply current with enable low"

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

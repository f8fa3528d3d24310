include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "pfd"
deck = "bench/pfd.sp"

[[bench]]
name = "vco"
command = "python3 -m waimea.vco"
cell = ["bias", "vco", "coil", "cml_div2", "cml2cmos"]

[[bench]]
name = "divider"
command = "python3 -m waimea.divider"
cell = ["bias", "vco", "coil", "cml_div2", "cml2cmos", "tspc_div2"]

[[bench]]
name = "pump"
command = "python3 -m waimea.pump"
cell = ["bias", "pfd", "cp", "lpf"]

[[bench]]
name = "logic"
command = "python3 -m waimea.logic --jobs 2"
no_corners = "a behavioural run"

[[spec]]
name = "pfd_overlap"
figure = "pfd.overlap_ps"
max = 200
unit = "ps"
about = "reset overlap of the PFD"

[[bench]]
name = "model"
command = "python3 -m waimea.model_bench"
cell = ["bias", "refbuf", "tspc_div2", "pfd", "cp", "lpf", "preset", "vco", "coil", "cml_div2", "cml2cmos"]

[[bench]]
name = "loop"
command = "python3 -m waimea.loop"
cell = ["bias", "refbuf", "tspc_div2", "pfd", "cp", "lpf", "preset", "vco", "coil", "cml_div2", "cml2cmos"]

[[cell]]
name = "cml_div2"
layout = "build/layout/cml_div2.gds"

[[cell]]
name = "tspc_div2"

[library]
cells = ["dunlink_bank", "dunlink_comp", "dunlink_bias"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "dunlink_bank"
layout = "build/gds/dunlink_bank.gds"

[[bench]]
name = "uplink"
deck = "tests/cases/datasheet/top.sp"

[[bench]]
name = "comparator"
deck = "tests/cases/datasheet/comparator.sp"

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["dunlink_bank", "dunlink_comp"]

[[spec]]
name = "uplink_step"
figure = "uplink.step_pct"
min = 7
unit = "%"

[[spec]]
name = "comparator_hysteresis"
figure = "comparator.hysteresis_mv"
max = 25

[[spec]]
name = "model_depth"
figure = "model.depth_error_ratio"
max = 1

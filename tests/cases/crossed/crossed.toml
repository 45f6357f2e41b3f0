# Crossed corner collector case
kind = "models"
kit = "sky130"

[models]
no_liberty = "collector case"

[library]
cells = ["bias_dac", "replica_osc", "gated_osc_pair", "count_divider", "clock_buffer"]
schematic = "cells/{cell}.spice"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.71
temp = 85
res = "low"
cap = "low"

[[bench]]
name = "range"
command = ".venv/bin/python benches/range.py"
cell = ["bias_dac", "replica_osc", "gated_osc_pair", "count_divider"]

[[bench]]
name = "bias_dac"
command = ".venv/bin/python benches/bias_dac.py"
cell = ["bias_dac"]

[[bench]]
name = "clockbuf_skew"
deck = "benches/clockbuf_skew.sp"

[[spec]]
name = "range_low"
figure = "range.coarse_low_mhz"
max = 562.5
unit = "MHz"
about = "Highest frequency at coarse code 0"

[[spec]]
name = "trim_step"
figure = "range.trim_step_pct"
max = 0.35
unit = "%"
about = "Largest trim step"

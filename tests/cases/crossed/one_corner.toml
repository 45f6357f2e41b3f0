# Crossed corner collector case, a bench at one corner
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
name = "lane"
command = ".venv/bin/python benches/model.py lane"
cell = ["bias_dac", "replica_osc", "gated_osc_pair", "count_divider", "clock_buffer"]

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

[[spec]]
name = "prbs_corners"
figure = "lane.prbs_errors"
max = 0
unit = "errors"
corners = ["cold"]
reason = "case"
about = "PRBS7 errors"

[[spec]]
name = "clock_centring"
figure = "lane.centring_ps"
min = -30
max = 30
unit = "ps"
corners = ["cold"]
reason = "case"
about = "Clock off the eye's centre"

# hand-typed test input of flow/wire_margins.py: corners and rows with known margins
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "supply_jitter"
figure = "supply.jitter_pp_ps"
max = 8
unit = "ps"

[[spec]]
name = "segment_max_delay"
figure = "line.max_delay_ps"
min = 172
unit = "ps"

[[spec]]
name = "static_error"
figure = "loop.static_error_ps"
min = -4
max = 4
unit = "ps"

[[spec]]
name = "analog_power"
figure = "loop.analog_power_mw"
max = 2
unit = "mW"
corners = ["tt"]
reason = "typical alone"

[[spec]]
name = "lock_from_reset_fast"
figure = "model.lock_cycles"
max = 256
unit = "cycles"
stretch = true

[[spec]]
name = "logic_power"
figure = "flow.logic_power_mw"
unit = "mW"
stretch = true
corners = ["tt"]
reason = "reported once"

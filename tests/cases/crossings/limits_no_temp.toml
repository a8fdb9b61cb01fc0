kind = "models"
kit = "asap7"

[models]
no_liberty = "test input"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rfac = 1.0, cfac = 1.0 }

[[spec]]
name = "segment_min_delay"
figure = "line.min_delay_ps"
max = 70

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
params = { rfac = 1.2, cfac = 1.2 }

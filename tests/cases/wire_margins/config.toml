# hand-typed test input of flow/wire_margins.py: the project's own row after the included ones
include = "limits.toml"

[[spec]]
name = "segment_headroom"
figure = "line.headroom_ps"
min = 4
unit = "ps"

include = "tests/cases/wireload_included.toml"

[[spec]]
name = "spur"
figure = "blocks.spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "range_high"
figure = "blocks.range_high_ghz"
min = 6.0
unit = "GHz"

[[spec]]
name = "count"
figure = "loop.count_errors"
max = 0

[[spec]]
name = "jitter_stretch"
figure = "blocks.jitter_ps"
max = 12
unit = "ps"
stretch = true

[[spec]]
name = "no_figure"
figure = "flow.power_mw"
max = 5
unit = "mW"

include = "tests/cases/plots_limits.toml"

[[spec]]
name = "bandwidth"
figure = "trimmed.bw_mhz"
min = 100
unit = "MHz"

[[spec]]
name = "latchup_tie"
figure = "rules.tie_distance_um"
max = 20
unit = "um"

[[spec]]
name = "model_bandwidth"
figure = "model.bw_error_pct"
max = 10
unit = "%"

[[spec]]
name = "linearity"
figure = "linearity.error_pct"
max = 1
unit = "%"
stretch = true

[[spec]]
name = "idd_awake"
figure = "supply.idd_awake_ua"
max = 1000
unit = "uA"
corners = ["tt"]

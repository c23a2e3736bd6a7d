include = "signoff/joist_tally.limits.toml"

[[spec]]
name = "window_edge"
figure = "slice_timing.steering_crossing_ns"
min = 0.265
max = 0.465
unit = "ns"
about = "window edge"

[[spec]]
name = "vce_tie"
figure = "digitizer.max_vce_v"
max = 1.5
unit = "V"
about = "highest V_CE"

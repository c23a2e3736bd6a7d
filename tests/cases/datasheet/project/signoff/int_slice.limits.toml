kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27
params = {vddd = 1.2}

[[spec]]
name = "slice_phase_margin"
figure = "opamp_loop.phase_margin_deg"
min = 55
unit = "deg"
about = "slice loop margin"

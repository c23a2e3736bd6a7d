kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "slow"
process = "ss"
vdd = 2.375
temp = 85
params = {vddd = 1.14}

[[spec]]
name = "count_step"
figure = "digitizer.min_step_codes"
min = 6
unit = "codes"
about = "least code step"

[[spec]]
name = "integrator_inl"
figure = "integrator_linearity.inl_pct"
max = 2
unit = "% of full range"
about = "integrator nonlinearity"

[[spec]]
name = "opamp_phase_margin"
figure = "opamp_loop.phase_margin_deg"
min = 55
unit = "deg"
about = "op-amp loop margin"

[[spec]]
name = "comparator_resolve"
figure = "comparator.resolve_ns"
max = 0.7
unit = "ns"
corners = ["slow"]
about = "comparator resolve time"

[[spec]]
name = "interleave_match"
figure = "interleave.code_difference_lsb"
max = 1
unit = "LSB"
samples = 3
about = "interleave code difference"

[[spec]]
name = "enob"
figure = "model_enob.enob_bits"
min = 5.5
unit = "bit"
about = "model ENOB"

[[spec]]
name = "model_agreement"
figure = "model_agreement.difference_pct"
max = 2
unit = "% of full range"
about = "model against transistors"

[[spec]]
name = "logic_bench"
figure = "logic_bench.failures"
max = 0
unit = "failures"
corners = ["tt"]
about = "logic bench failures"

[[spec]]
name = "power"
figure = "digitizer.power_mw"
max = 28
unit = "mW"
corners = ["tt"]
about = "core power"

# Datasheet generator test: limits

kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "band_low"
figure = "ring.f_low_ghz"
max = 2.0
unit = "GHz"
about = "Lowest band at 0.2 V"

[[spec]]
name = "band_high"
figure = "ring.f_high_ghz"
min = 4.0
unit = "GHz"
about = "Highest band at 0.5 V"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 3
max = 6
unit = "MHz"
about = "Loop bandwidth"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 12
unit = "ps"
about = "Integrated jitter (estimate)"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 9
unit = "ps"
stretch = true
about = "Integrated jitter, stretch"

[[spec]]
name = "lock"
figure = "loop.freq_error_ppm"
max = 100
unit = "ppm"
about = "Locked frequency error"

[[spec]]
name = "agreement"
figure = "loop.step_error_pct"
max = 20
unit = "%"
about = "Model against transistors"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 45
unit = "mW"
corners = ["tt"]
reason = "the specification sets power at the typical corner"
about = "Supply power"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic bench runs no SPICE"
about = "Logic bench failures"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
about = "Worst setup slack"

[[spec]]
name = "band_high_wire2x"
figure = "ring.f_high_ghz"
min = 4.0
unit = "GHz"
stretch = true
at = { cwire = 3.0e-16 }
about = "Highest band, wire loads doubled"

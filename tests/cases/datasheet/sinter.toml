# Datasheet generator test: configuration

include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "ring"
command = "true"
cell = ["ring"]

[[bench]]
name = "forced"
command = "true"
cell = ["lpf"]

[[bench]]
name = "model"
command = "true"
cell = ["ring"]

[[bench]]
name = "loop"
command = "true"
cell = ["ring"]

[[bench]]
name = "power"
command = "true"
cell = ["ring"]

[[bench]]
name = "logic"
command = "true"
no_corners = "no SPICE"

[[spec]]
name = "forced_step"
figure = "forced.step_mv"
unit = "mV"
stretch = true
about = "Step of vc at V_mid"

[[spec]]
name = "ring_room"
figure = "ring.room_pct"
min = 0
unit = "%"
about = "Least room less drift"

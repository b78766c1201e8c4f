include = "signoff/amp.limits.toml"

[[bench]]
name = "amp"
command = "python3 benches/amp.py"
cell = ["amp"]

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "the logic is simulated on a model"

[[spec]]
name = "swing"
figure = "amp.swing_v"
min = 0.2
max = 0.5
unit = "V"

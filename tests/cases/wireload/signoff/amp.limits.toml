# Limits of a small amplifier, for the wire-load report's tests
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { cwire = 0.15e-15 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125
params = { cwire = 0.15e-15 }

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = -40
params = { cwire = 0.15e-15 }

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 40
unit = "dB"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
max = 5
unit = "mV"

[[spec]]
name = "noise_stretch"
figure = "amp.noise_nv"
max = 3
unit = "nV"
stretch = true

[[spec]]
name = "power"
figure = "amp.power_mw"
max = 1
unit = "mW"
corners = ["tt"]
reason = "power is stated at the typical corner"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic is simulated on a model"

[[spec]]
name = "standby"
figure = "standby.power_mw"
max = 0.1
unit = "mW"
corners = ["tt"]
reason = "standby power is stated at the typical corner"

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27
params = {iref = 1.0e-4}

[[spec]]
name = "gain"
figure = "sparam.gain_hg_db"
min = 14
unit = "dB"

[[spec]]
name = "step"
figure = "sparam.gain_step_db"
min = 6
max = 10
unit = "dB"

[[spec]]
name = "power"
figure = "function.power_hg_mw"
max = 25
unit = "mW"
corners = ["tt"]
reason = "typical corner only"

[[spec]]
name = "gain_mismatch"
figure = "sparam.gain_hg_db"
min = 14
unit = "dB"
samples = 10

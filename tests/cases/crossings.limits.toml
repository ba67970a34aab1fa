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
name = "s11_stretch"
figure = "sparam.s11_hg_db"
max = -10
unit = "dB"
stretch = true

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

[[spec]]
name = "model_p1db"
figure = "model.p1db_lg_dbm"
min = -20
unit = "dBm"

include = "tests/cases/crossings.limits.toml"

[[bench]]
name = "sparam"
deck = "benches/sparam.sp"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "model"
command = ".venv/bin/python benches/model.py"
cell = "vetal_core"

[[spec]]
name = "p1db"
figure = "model.transistor_p1db_lg_dbm"
min = -20
unit = "dBm"

[[spec]]
name = "held"
figure = "model.p1db_lg_dbm"
min = -20
unit = "dBm"
corners = ["tt", "ss_hot"]
reason = "the corners where the fault was measured"

[[spec]]
name = "band"
figure = "model.band_error_hg_db"
max = 1
unit = "dB"

[[spec]]
name = "headroom"
figure = "function.pmos_headroom_v"
min = 0.05
unit = "V"

kind = "models"
kit = "ihp-sg13g2"

[[bench]]
name = "sparam"
deck = "benches/sparam.sp"

[[spec]]
name = "gain"
figure = "sparam.gain_hg_db"
min = 14
unit = "dB"

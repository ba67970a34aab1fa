include = "tests/cases/crossings.limits.toml"

[[bench]]
name = "sparam"
deck = "benches/sparam.sp"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[spec]]
name = "kick"
figure = "sparam.ring_decay_hg"
max = 0.01

include = "tests/cases/table/signoff/limits.toml"

[[bench]]
name = "step"
deck = "bench/step.sp"

[[spec]]
name = "trip"
figure = "step.offset_mv"
min = 40
max = 120
unit = "mV"
samples = 2

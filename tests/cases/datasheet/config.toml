include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "t_reset"
figure = "phases.t_reset_ns"
min = 80
max = 150
unit = "ns"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -12
max = 12
samples = 3
statistic = "3sigma"
unit = "mV"

[[spec]]
name = "agreement"
figure = "model.agreement_mv"
max = 0.3
unit = "mV"

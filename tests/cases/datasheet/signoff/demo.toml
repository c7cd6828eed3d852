# Known-answer case of the datasheet table: the project's part

include = "signoff/demo.limits.toml"

[[spec]]
name = "window"
about = "threshold error"
figure = "threshold.error_mv"
unit = "mV"
min = -1.0
max = 1.0

[[spec]]
name = "drift"
about = "hysteresis, every sample"
figure = "offset.hysteresis_mv"
unit = "mV"
min = -1.0
max = 1.0
samples = 3

[[spec]]
name = "ratio"
figure = "headroom.ratio"
max = 1.0

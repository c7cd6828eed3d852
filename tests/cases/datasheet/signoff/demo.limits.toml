# Known-answer case of the datasheet table: the included part

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "delay"
about = "clock to output"
figure = "delay.delay_ns"
unit = "ns"
max = 2.0

[[spec]]
name = "decisions"
about = "correct decisions at typical"
figure = "pattern.correct_decisions"
min = 300
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "spread"
about = "offset sigma"
figure = "offset.vos_mv"
unit = "mV"
max = 7.0
samples = 30
statistic = "sigma"

[[spec]]
name = "model_error"
figure = "capmodel.error_pct"
unit = "%"
max = 25.0

[[spec]]
name = "ranking"
about = "stretch: same order"
figure = "capnodes.rank_match"
min = 1
stretch = true

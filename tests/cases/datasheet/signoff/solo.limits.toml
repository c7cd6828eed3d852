# Known-answer case of the datasheet table: a drawn block alone

kind = "analog"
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

[[spec]]
name = "bank_spread"
about = "offset sigma of the block alone"
figure = "bank_offset.vos_mv"
unit = "mV"
max = 7.0
samples = 30
statistic = "sigma"

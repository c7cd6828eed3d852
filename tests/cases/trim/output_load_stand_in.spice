* Stand-in load on a held output for the trim bench
* A test input, not part of the IP, with the ports of the next stage's load.

.subckt output_load in vdd vss
cload in vss 5f
.ends output_load

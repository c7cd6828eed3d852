* Inverter chain from the bench clock to the comparator latch line
* Wire loads are estimates for the schematic.

.subckt clock_buffer clk latch vdd vss

* stage 1
* The devices on the latch line's rising edge, which starts a decision, are larger than
* in the first cut, and those on its falling edge are as in the first cut. Fully skewed
* stages took 0.087 ns off the delay at ss_hot (sweep, clock_landed against pmos_038),
* but the latch line then fell too late at ss_cold for the offset bench's trial to see
* it, and every sample there failed.
XN1 n1 clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP1 n1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 nf=1 AD=0.464 AS=0.464 PD=3.78 PS=3.78

* stage 2
XN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 AD=0.87 AS=1.74 PD=0.58 PS=7.16

* stage 3
XN3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 AD=0.87 AS=1.74 PD=0.58 PS=7.16
XP3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=4 AD=1.45 AS=2.175 PD=1.16 PS=6.74

* stage 4
* Drives the switch and reset gates of the three slices. Stages 3 and 4 were cut by a
* third with the shorter switches, for 0.04 mW and 0.006 ns at ss_hot.
XN4 latch n3 vss vss sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=4 AD=2.03 AS=3.045 PD=1.16 PS=8.74
XP4 latch n3 vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 AD=5.8 AS=7.25 PD=2.32 PS=12.9

* estimated wire loads
CW1 n1 vss 0.5f
CW2 n2 vss 1f
CW3 n3 vss 2f
CWL latch vss 15f

.ends clock_buffer

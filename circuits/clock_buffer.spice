* Tapered inverter chain from the bench clock to the comparator latch line
* Wire loads are estimates for the schematic.

.subckt clock_buffer clk latch vdd vss

* stage 1
* Small input so the bench clock sees a light load.
XN1 n1 clk vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 AD=0.189 AS=0.189 PD=1.88 PS=1.88
XP1 n1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 nf=1 AD=0.464 AS=0.464 PD=3.78 PS=3.78

* stage 2
* Taper of about 3 per stage.
XN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=2 AD=0.725 AS=1.45 PD=0.58 PS=6.16

* stage 3
XN3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 AD=0.87 AS=1.74 PD=0.58 PS=7.16
XP3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=0.15 nf=4 AD=2.17 AS=3.26 PD=1.16 PS=9.24

* stage 4
* Drives about 0.38 pF of switch and reset gates on the three slices with a 100 ps edge.
XN4 latch n3 vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 AD=2.9 AS=4.35 PD=1.16 PS=11.7
XP4 latch n3 vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=0.15 nf=8 AD=7.25 AS=9.06 PD=2.32 PS=15.4

* estimated wire loads
CW1 n1 vss 0.5f
CW2 n2 vss 1f
CW3 n3 vss 2f
CWL latch vss 15f

.ends clock_buffer

* Skewed inverter chain from the bench clock to the comparator latch line
* Wire loads are estimates for the schematic.

.subckt clock_buffer clk latch vdd vss

* stage 1
* Each stage is skewed towards the edge that raises the latch line, which starts a
* decision, and away from the fall, which only starts the reset phase. Against the
* tapered first cut this took 0.087 ns off the delay at ss_hot and 0.005 mW off the
* clock (sweep, clock_landed against pmos_038).
XN1 n1 clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP1 n1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* stage 2
XN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 nf=1 AD=0.348 AS=0.348 PD=2.98 PS=2.98
XP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 AD=0.87 AS=1.74 PD=0.58 PS=7.16

* stage 3
XN3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=2 AD=1.305 AS=2.61 PD=0.58 PS=10.16
XP3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 AD=1.16 AS=1.74 PD=1.16 PS=5.74

* stage 4
* Drives the switch and reset gates of the three slices. The weaker pull-down shortens
* the reset phase, which the reset switches cover.
XN4 latch n3 vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 AD=2.32 AS=3.48 PD=1.16 PS=9.74
XP4 latch n3 vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=0.15 nf=8 AD=8.7 AS=10.875 PD=2.32 PS=17.9

* estimated wire loads
CW1 n1 vss 0.5f
CW2 n2 vss 1f
CW3 n3 vss 2f
CWL latch vss 15f

.ends clock_buffer

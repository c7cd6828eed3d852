* Cross-coupled NAND set-reset latch with buffered inputs

.subckt sr_latch set_n reset_n q q_n vdd vss

* set input buffer
* The first inverter is the only load on the comparator output. Its output starts low
* in every reset phase, so that load does not depend on the held state. At ss_cold the
* PMOS threshold holds the trip point up whatever the ratio, so the pull-down is LVT:
* the glitch margin at ss_cold rose from 0.175 to 0.230 V (sweep, wide and hold_skewed).
* Four to five times the first cut's size for speed.
XNS1 set_middle set_n vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XPS1 set_middle set_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* Weak pull-up in the second inverter, since only its falling output is on the decision
* path. It lowers that inverter's trip and the first inverter's load. The pull-down is
* twice the first cut's for that edge (sweep, hold_fast).
XNS2 set_buffered set_middle vss vss sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 nf=1 AD=0.754 AS=0.754 PD=5.78 PS=5.78
XPS2 set_buffered set_middle vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* reset input buffer
XNR1 reset_middle reset_n vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XPR1 reset_middle reset_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XNR2 reset_buffered reset_middle vss vss sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 nf=1 AD=0.754 AS=0.754 PD=5.78 PS=5.78
XPR2 reset_buffered reset_middle vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* set side, q high on set_n low
xset set_buffered q_n q vdd vss nand2

* reset side, q_n high on reset_n low
xreset reset_buffered q q_n vdd vss nand2

* estimated wire loads
CWS set_middle vss 0.3f
CWR reset_middle vss 0.3f

.ends sr_latch

* Cross-coupled NAND set-reset latch with buffered inputs

.subckt sr_latch set_n reset_n q q_n vdd vss

* set input buffer
* The first inverter is the only load on the comparator output. Its output starts low
* in every reset phase, so that load does not depend on the held state. The weak PMOS
* lowers its trip point to 0.70 to 0.84 V over the corners, below the dip of the output
* that stays high.
XNS1 set_middle set_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XPS1 set_middle set_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XNS2 set_buffered set_middle vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 AD=0.189 AS=0.189 PD=1.88 PS=1.88
XPS2 set_buffered set_middle vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 AD=0.377 AS=0.377 PD=3.18 PS=3.18

* reset input buffer
XNR1 reset_middle reset_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XPR1 reset_middle reset_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XNR2 reset_buffered reset_middle vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 AD=0.189 AS=0.189 PD=1.88 PS=1.88
XPR2 reset_buffered reset_middle vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 AD=0.377 AS=0.377 PD=3.18 PS=3.18

* set side, q high on set_n low
xset set_buffered q_n q vdd vss nand2

* reset side, q_n high on reset_n low
xreset reset_buffered q q_n vdd vss nand2

* estimated wire loads
CWS set_middle vss 0.3f
CWR reset_middle vss 0.3f

.ends sr_latch

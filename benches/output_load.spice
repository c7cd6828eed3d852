* Next-stage load on a held output, two inverter inputs and 5 fF

.subckt output_load in vdd vss
XN1 y1 in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 AD=0.189 AS=0.189 PD=1.88 PS=1.88
XP1 y1 in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XN2 y2 in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 AD=0.189 AS=0.189 PD=1.88 PS=1.88
XP2 y2 in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
C1 in vss 5f
.ends output_load

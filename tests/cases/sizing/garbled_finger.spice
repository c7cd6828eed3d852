* Cross-coupled NMOS whose first finger has twice the area of its drawn drain
XM5_1 b_left outp a_left vss sky130_fd_pr__nfet_01v8 W=4.25 L=0.35 nf=1 AD=2.125 AS=2.125 PD=4.75 PS=9.5
XM5_2 b_left outp a_left vss sky130_fd_pr__nfet_01v8 W=4.25 L=0.35 nf=1 AD=1.0625 AS=2.125 PD=4.75 PS=9.5
XM5_3 b_left outp a_left vss sky130_fd_pr__nfet_01v8 W=4.25 L=0.35 nf=1 AD=1.0625 AS=2.125 PD=4.75 PS=9.5
XM5_4 b_left outp a_left vss sky130_fd_pr__nfet_01v8 W=4.25 L=0.35 nf=1 AD=1.0625 AS=2.125 PD=4.75 PS=9.5

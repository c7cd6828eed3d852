* Two-input NAND for the hold latch
* Input a drives the vss-side NMOS, whose channel is inverted whatever the output holds,
* so the comparator output it hangs on sees a load that does not depend on history.

.subckt nand2 a b y vdd vss

* pull-down stack
XMA stack a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMB y b stack vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* pull-up pair
* Half the stacked NMOS strength, so the trip point sits near vdd/2.
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* estimated wire loads
CWS stack vss 0.2f
CWY y vss 0.5f

.ends nand2

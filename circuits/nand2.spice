* Two-input NAND for the hold latch
* Input a drives the vss-side NMOS, whose channel is inverted whatever the output holds,
* so the comparator output it hangs on sees a load that does not depend on history.

.subckt nand2 a b y vdd vss

* pull-down stack
XMA stack a vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMB y b stack vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 AD=0.87 AS=0.87 PD=6.58 PS=6.58

* pull-up pair
* Input a raises y on a set or reset, and the stack lowers it on the second NAND delay,
* so both are three times the first cut (sweep, hold_fast). Input b only holds y high
* between decisions.
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* estimated wire loads
CWS stack vss 0.2f
CWY y vss 0.5f

.ends nand2

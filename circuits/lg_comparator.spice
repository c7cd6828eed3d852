* Lewis-Gray dynamic comparator slice

.subckt lg_comparator inp inn refp refn latch outp outn vdd vss

* input quad
* One size for all four keeps the threshold at refp - refn in triode. W = 10 um holds
* node A below half the smallest overdrive at ss_cold, and 8 um^2 gives 1.3 mV of Vt sigma.
XM1 a_left refn vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.8 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XM2 a_left inp vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.8 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XM3 a_right inn vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.8 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XM4 a_right refp vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.8 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58

* cross-coupled NMOS
* Close to a quad device in size, so Csum/Cgs5 stays near the resistive ratio at node A.
* L = 0.5 um gives the regeneration speed for 2 ns at ss_cold.
XM5 b_left outp a_left vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XM6 b_right outn a_right vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58

* latch switches
* Saturated at the latch edge, so their Vt mismatch reaches the input amplified. 7 um^2 each.
XM7 outn latch b_left vss sky130_fd_pr__nfet_01v8 W=14 L=0.5 nf=1 AD=4.06 AS=4.06 PD=28.58 PS=28.58
XM8 outp latch b_right vss sky130_fd_pr__nfet_01v8 W=14 L=0.5 nf=1 AD=4.06 AS=4.06 PD=28.58 PS=28.58

* reset switches
* Minimum length. 4.5 um settles about 95 fF of output to well under 1 mV of vdd
* in the reset phase at ss_cold, so no residual reaches the next decision.
XM9 outn latch vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 nf=1 AD=1.305 AS=1.305 PD=9.58 PS=9.58
XM12 outp latch vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 nf=1 AD=1.305 AS=1.305 PD=9.58 PS=9.58

* cross-coupled PMOS
* LVT for gate drive at 1.62 V and -40 C. Minimum LVT length for speed, width for gm.
XM10 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XM11 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58

* matched output loads
* 3 x 3 um gives 19.8 fF with the kit's edge growth. Top plate on the output.
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3

.ends lg_comparator

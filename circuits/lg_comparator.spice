* Lewis-Gray dynamic comparator slice
* Wire loads below are estimates for the schematic and go once the bank is drawn.

.subckt lg_comparator inp inn refp refn latch outp outn vdd vss

* input quad
* One size for all four keeps the threshold at refp - refn in triode. W L of 6.4 um^2
* holds each device near 1.5 mV of Vt sigma, and L = 0.8 um keeps node A resistive.
XM1 a_left refn vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.8 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XM2 a_left inp vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.8 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XM3 a_right inn vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.8 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XM4 a_right refp vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.8 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58

* cross-coupled NMOS
* Same width as a quad device so Csum/Cgs5 stays near the resistive ratio at node A.
* L = 0.5 um gives the regeneration speed for 2 ns at ss_cold.
XM5 b_left outp a_left vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XM6 b_right outn a_right vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58

* latch switches
* Saturated at the latch edge, so their Vt mismatch reaches the input amplified. 7 um^2 each.
XM7 outn latch b_left vss sky130_fd_pr__nfet_01v8 W=14 L=0.5 nf=1 AD=4.06 AS=4.06 PD=28.58 PS=28.58
XM8 outp latch b_right vss sky130_fd_pr__nfet_01v8 W=14 L=0.5 nf=1 AD=4.06 AS=4.06 PD=28.58 PS=28.58

* reset switches
* Minimum length for a low on-resistance at ss_cold with little clock load.
XM9 outn latch vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XM12 outp latch vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 AD=0.435 AS=0.435 PD=3.58 PS=3.58

* cross-coupled PMOS
* LVT for gate drive at 1.62 V and -40 C. Minimum LVT length for speed, width for gm.
XM10 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XM11 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58

* matched output loads
* 3 x 3 um gives 19.8 fF with the kit's edge growth. Top plate on the output.
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* estimated wire loads
CWA1 a_left vss 0.5f
CWA2 a_right vss 0.5f
CWB1 b_left vss 0.5f
CWB2 b_right vss 0.5f
CWO1 outp vss 1.5f
CWO2 outn vss 1.5f

.ends lg_comparator

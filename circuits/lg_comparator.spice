* Lewis-Gray dynamic comparator slice

.subckt lg_comparator inp inn refp refn latch outp outn vdd vss

* input quad
* One size for all four keeps the threshold at refp - refn in triode. 5/0.8 um lets node A
* rise towards the triode edge, which lowers the gain from M5 to M8, M10 and M11 to the
* input (M5 4.45 mV per mV at 10/0.8 um, 2.0 here). 10/1.6 um, twice the area at the same
* W/L, loads node A and gave 10.3 to 12.4 mV of offset sigma in the sizing sweep.
XM1 a_left refn vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.8 nf=1 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XM2 a_left inp vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.8 nf=1 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XM3 a_right inn vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.8 nf=1 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XM4 a_right refp vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.8 nf=1 AD=1.45 AS=1.45 PD=10.58 PS=10.58

* cross-coupled NMOS
* Grown in width, so gm rises with the capacitance: 8 to 17 um at L = 0.5 um took the
* offset sigma from 7.6, 7.3, 8.3 mV to 7.2, 7.3, 8.0 mV on the schematic (sweep, base
* and wide). On the drawn bank 0.5 um missed the delay row by 0.2 ns at ss_hot, and
* 0.35 um meets it (sweep on the drawn bank, short_switches and short_latch).
XM5 b_left outp a_left vss sky130_fd_pr__nfet_01v8 W=17 L=0.35 nf=1 AD=4.93 AS=4.93 PD=34.58 PS=34.58
XM6 b_right outn a_right vss sky130_fd_pr__nfet_01v8 W=17 L=0.35 nf=1 AD=4.93 AS=4.93 PD=34.58 PS=34.58

* latch switches
* Their gates and the drawn latch line are most of the clock power. On the drawn bank
* 14/0.15 um saved 0.17 ns at ss_hot and 0.11 mW against 14/0.5 um, and 10 um in place
* of 14 um, with less drain on each output, another 0.03 ns and 0.04 mW (sweep on the
* drawn bank, short_switches, short_latch and narrow_switches).
XM7 outn latch b_left vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XM8 outp latch b_right vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58

* reset switches
* Minimum length, sized with the output load. 4.5 um left 0.385 mV at the next clock
* edge at ss_hot once M5, M6, M10 and M11 were widened (sweep, wide). 9 um leaves
* 0.058 mV at ss_hot against the 0.1 mV row on the schematic (sweep, latch_fall). On the
* drawn bank it left 0.345 mV until M7 and M8 shrank, and 0.057 mV since (sweep on the
* drawn bank, light_clock).
XM9 outn latch vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.15 nf=1 AD=2.61 AS=2.61 PD=18.58 PS=18.58
XM12 outp latch vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.15 nf=1 AD=2.61 AS=2.61 PD=18.58 PS=18.58

* cross-coupled PMOS
* LVT for gate drive at 1.62 V and -40 C. Length is the strongest offset lever and costs
* delay and glitch margin: 0.38, 0.40 and 0.50 um gave a lower-slice sigma of 7.12, 6.94
* and 6.45 mV, 1.88, 1.91 and 2.09 ns at ss_hot, 0.212, 0.201 and 0.165 V of glitch margin
* at ss_cold (sweep).
XM10 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=14.5 L=0.4 nf=1 AD=4.205 AS=4.205 PD=29.58 PS=29.58
XM11 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=14.5 L=0.4 nf=1 AD=4.205 AS=4.205 PD=29.58 PS=29.58

* matched output loads
* 3 x 3 um gives 19.8 fF with the kit's edge growth. Top plate on the output.
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3

.ends lg_comparator

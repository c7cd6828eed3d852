* Lewis-Gray dynamic comparator slice
* Every MOSFET is written as the fingers that layout/draw_bank.py draws, one instance a
* finger, with the area and perimeter of its drawn source and drain. A diffusion shared by
* two fingers is split evenly between them.

.subckt lg_comparator inp inn refp refn latch outp outn vdd vss

* input quad
* One size for all four keeps the threshold at refp - refn in triode. 5/0.8 um lets node A
* rise towards the triode edge, which lowers the gain from M5 to M8, M10 and M11 to the
* input (M5 4.45 mV per mV at 10/0.8 um, 2.0 here). 10/1.6 um, twice the area at the same
* W/L, loads node A and gave 10.3 to 12.4 mV of offset sigma in the sizing sweep.
* Two fingers a device, one in each quad row. M1 and M4 end their rows.
XM1_1 a_left refn vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.8 nf=1 AD=0.625 AS=1.25 PD=3 PS=6
XM1_2 a_left refn vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.8 nf=1 AD=0.625 AS=1.25 PD=3 PS=6
XM2_1 a_left inp vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.8 nf=1 AD=0.625 AS=0.625 PD=3 PS=3
XM2_2 a_left inp vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.8 nf=1 AD=0.625 AS=0.625 PD=3 PS=3
XM3_1 a_right inn vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.8 nf=1 AD=0.625 AS=0.625 PD=3 PS=3
XM3_2 a_right inn vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.8 nf=1 AD=0.625 AS=0.625 PD=3 PS=3
XM4_1 a_right refp vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.8 nf=1 AD=0.625 AS=1.25 PD=3 PS=6
XM4_2 a_right refp vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.8 nf=1 AD=0.625 AS=1.25 PD=3 PS=6

* cross-coupled NMOS
* Grown in width, so gm rises with the capacitance: 8 to 17 um at L = 0.5 um took the
* offset sigma from 7.6, 7.3, 8.3 mV to 7.2, 7.3, 8.0 mV on the schematic (sweep, base
* and wide). On the drawn bank 0.5 um missed the delay row by 0.2 ns at ss_hot, and
* 0.35 um meets it (sweep on the drawn bank, short_switches and short_latch).
* 17 um in four fingers in one row with M6, a pair that shares node B between two single
* fingers.
XM5_1 b_left outp a_left vss sky130_fd_pr__nfet_01v8 W=4.25 L=0.35 nf=1 AD=1.0625 AS=2.125 PD=4.75 PS=9.5
XM5_2 b_left outp a_left vss sky130_fd_pr__nfet_01v8 W=4.25 L=0.35 nf=1 AD=1.0625 AS=2.125 PD=4.75 PS=9.5
XM5_3 b_left outp a_left vss sky130_fd_pr__nfet_01v8 W=4.25 L=0.35 nf=1 AD=2.125 AS=2.125 PD=9.5 PS=9.5
XM5_4 b_left outp a_left vss sky130_fd_pr__nfet_01v8 W=4.25 L=0.35 nf=1 AD=2.125 AS=2.125 PD=9.5 PS=9.5
XM6_1 b_right outn a_right vss sky130_fd_pr__nfet_01v8 W=4.25 L=0.35 nf=1 AD=1.0625 AS=2.125 PD=4.75 PS=9.5
XM6_2 b_right outn a_right vss sky130_fd_pr__nfet_01v8 W=4.25 L=0.35 nf=1 AD=1.0625 AS=2.125 PD=4.75 PS=9.5
XM6_3 b_right outn a_right vss sky130_fd_pr__nfet_01v8 W=4.25 L=0.35 nf=1 AD=2.125 AS=2.125 PD=9.5 PS=9.5
XM6_4 b_right outn a_right vss sky130_fd_pr__nfet_01v8 W=4.25 L=0.35 nf=1 AD=2.125 AS=2.125 PD=9.5 PS=9.5

* latch switches
* Their gates and the drawn latch line are most of the clock power, so they stay 10 um
* wide. Length is for ss_hot, where their gain to the input doubles: 10/0.4 um gave 14.3,
* 14.9 and 14.0 mV of sigma there against 16.5, 12.6 and 18.2 mV at 10/0.3 um, for 0.05 ns
* (sweep on the compact drawing, fast_10_03 and fast_10_04). 0.5 um misses the delay row.
* 10 um in four fingers in one row with M8, a pair that shares the output between two
* single fingers.
XM7_1 outn latch b_left vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.4 nf=1 AD=0.625 AS=1.25 PD=3 PS=6
XM7_2 outn latch b_left vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.4 nf=1 AD=0.625 AS=1.25 PD=3 PS=6
XM7_3 outn latch b_left vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.4 nf=1 AD=1.25 AS=1.25 PD=6 PS=6
XM7_4 outn latch b_left vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.4 nf=1 AD=1.25 AS=1.25 PD=6 PS=6
XM8_1 outp latch b_right vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.4 nf=1 AD=0.625 AS=1.25 PD=3 PS=6
XM8_2 outp latch b_right vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.4 nf=1 AD=0.625 AS=1.25 PD=3 PS=6
XM8_3 outp latch b_right vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.4 nf=1 AD=1.25 AS=1.25 PD=6 PS=6
XM8_4 outp latch b_right vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.4 nf=1 AD=1.25 AS=1.25 PD=6 PS=6

* reset switches
* Minimum length, sized with the output load. 4.5 um left 0.385 mV at the next clock
* edge at ss_hot once M5, M6, M10 and M11 were widened (sweep, wide). 9 um leaves
* 0.058 mV at ss_hot against the 0.1 mV row on the schematic (sweep, latch_fall). On the
* drawn bank it left 0.345 mV until M7 and M8 shrank, and 0.057 mV since (sweep on the
* drawn bank, light_clock).
* 9 um in four fingers, both devices in one row that starts with M9 and ends with M12.
XM9_1 outn latch vdd vdd sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 nf=1 AD=0.5625 AS=1.125 PD=2.75 PS=5.5
XM9_2 outn latch vdd vdd sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 nf=1 AD=0.5625 AS=0.5625 PD=2.75 PS=2.75
XM9_3 outn latch vdd vdd sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 nf=1 AD=0.5625 AS=0.5625 PD=2.75 PS=2.75
XM9_4 outn latch vdd vdd sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 nf=1 AD=0.5625 AS=0.5625 PD=2.75 PS=2.75
XM12_1 outp latch vdd vdd sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 nf=1 AD=0.5625 AS=0.5625 PD=2.75 PS=2.75
XM12_2 outp latch vdd vdd sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 nf=1 AD=0.5625 AS=0.5625 PD=2.75 PS=2.75
XM12_3 outp latch vdd vdd sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 nf=1 AD=0.5625 AS=0.5625 PD=2.75 PS=2.75
XM12_4 outp latch vdd vdd sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 nf=1 AD=0.5625 AS=1.125 PD=2.75 PS=5.5

* cross-coupled PMOS
* LVT for gate drive at 1.62 V and -40 C. Length is the strongest offset lever and costs
* delay and glitch margin: 0.38, 0.40 and 0.50 um gave a lower-slice sigma of 7.12, 6.94
* and 6.45 mV, 1.88, 1.91 and 2.09 ns at ss_hot, 0.212, 0.201 and 0.165 V of glitch margin
* at ss_cold (sweep).
* 14.5 um in four fingers. M10 and M11 share vdd in the middle of each row.
XM10_1 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.625 L=0.4 nf=1 AD=0.90625 AS=1.8125 PD=4.125 PS=8.25
XM10_2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.625 L=0.4 nf=1 AD=0.90625 AS=0.90625 PD=4.125 PS=4.125
XM10_3 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.625 L=0.4 nf=1 AD=0.90625 AS=0.90625 PD=4.125 PS=4.125
XM10_4 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.625 L=0.4 nf=1 AD=0.90625 AS=1.8125 PD=4.125 PS=8.25
XM11_1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.625 L=0.4 nf=1 AD=0.90625 AS=1.8125 PD=4.125 PS=8.25
XM11_2 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.625 L=0.4 nf=1 AD=0.90625 AS=0.90625 PD=4.125 PS=4.125
XM11_3 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.625 L=0.4 nf=1 AD=0.90625 AS=0.90625 PD=4.125 PS=4.125
XM11_4 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.625 L=0.4 nf=1 AD=0.90625 AS=1.8125 PD=4.125 PS=8.25

* matched output loads
* 3 x 3 um gives 19.8 fF with the kit's edge growth. Top plate on the output.
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3

.ends lg_comparator

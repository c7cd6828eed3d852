* Stand-in slice for the finger step of the contribution bench
*
* A test input, not part of the IP. BSIM4 with its default parameters stands in
* for the kit, wrapped as the kit wraps its devices, so delvto and vth read and
* alter as they do on sky130. xm5 and xm6 are a mirror pair of four NMOS
* fingers, xm10 and xm11 one of two PMOS fingers, and xm7 is a lone NMOS finger.

.model stand_in_nmos nmos level=54 version=4.8
.model stand_in_pmos pmos level=54 version=4.8

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
msky130_fd_pr__nfet_01v8 d g s b stand_in_nmos w={w*1u} l={l*1u}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1
msky130_fd_pr__pfet_01v8_lvt d g s b stand_in_pmos w={w*1u} l={l*1u}
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt slice outp outn a_left a_right vdd vss
xm5_1 b_left outp a_left vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xm5_2 b_left outp a_left vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xm5_3 b_left outp a_left vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xm5_4 b_left outp a_left vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xm6_1 b_right outn a_right vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xm6_2 b_right outn a_right vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xm6_3 b_right outn a_right vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xm6_4 b_right outn a_right vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xm7_1 b_left outp b_right vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xm10_1 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xm10_2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xm11_1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xm11_2 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
rb_left b_left vss 10k
rb_right b_right vss 10k
.ends slice

vdd vdd 0 1.8
voutp outp 0 0.9
voutn outn 0 0.9
va_left a_left 0 0.1
va_right a_right 0 0.1
x1 outp outn a_left a_right vdd 0 slice

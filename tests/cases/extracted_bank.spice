* comparator_bank, hand-written extraction with known wiring capacitance
.subckt comparator_bank inp inn refp_upper refn_upper refp_middle refn_middle refp_lower refn_lower latch outp_upper outn_upper outp_middle outn_middle outp_lower outn_lower vdd vss
X0 outp_middle latch xmiddle_b_right vss sky130_fd_pr__nfet_01v8 ad=0.875 pd=4 as=1.75 ps=8 w=3.5 l=0.5
X1 outp_upper vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 outp_upper vss 20e-15
Cw1 outn_upper vss 19.9e-15
Cw2 outp_upper outn_upper 2.5e-15
Cw3 outp_middle vss 20.02e-15
Cw4 outn_middle vss 20.0e-15
Cw5 outp_lower vss 20f
Cw6 outn_lower vss 20.05f
Cw7 xupper_a_left vss 11.5e-15
Cw8 xupper_a_right vss 11.3e-15
Cw9 xupper_b_left vss 12e-15
Cw10 xupper_b_right vss 12e-15
Cw11 xmiddle_a_left vss 11.5e-15
Cw12 xmiddle_a_right vss 11.5e-15
Cw13 xmiddle_b_left vss 12.0e-15
Cw14 xmiddle_b_right vss 12.4e-15
Cw15 xlower_a_left vss 11.5e-15
Cw16 xlower_a_right vss 11.6e-15
Cw17 xlower_b_left vss 12e-15
Cw18 xlower_b_right vss 11.8e-15
Cw19 xmiddle_a_left xmiddle_b_left 0.2e-15
Cw20 latch outp_middle 0.03e-15
.ends

* comparator_bank, hand-written extraction within the wiring budget
.subckt comparator_bank inp inn refp_upper refn_upper refp_middle refn_middle refp_lower refn_lower latch outp_upper outn_upper outp_middle outn_middle outp_lower outn_lower vdd vss
X1 outp_upper vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 outp_upper vss 10.5f
Cw1 outn_upper vss 10.51f
Cw2 outp_upper outn_upper 0.8f
Cw3 outp_middle vss 11f
Cw4 outn_middle vss 10.98f
Cw5 outn_middle outp_middle 0.6f
Cw6 outp_lower vss 9f
Cw7 outn_lower vss 9f
Cw8 outp_lower outn_lower 0.5f
Cw9 outn_lower outp_lower 0.25f
Cw10 xupper_a_left vss 9.5f
Cw11 xupper_a_right vss 9.4f
Cw12 xmiddle_a_left vss 8f
Cw13 xmiddle_a_right vss 8f
Cw14 xlower_a_left vss 7f
Cw15 xlower_a_right vss 7.2f
Cw16 xupper_b_left vss 5.5f
Cw17 xupper_b_right vss 5.5f
Cw18 xmiddle_b_left vss 5.9f
Cw19 xmiddle_b_right vss 5.8f
Cw20 xlower_b_left vss 4f
Cw21 xlower_b_right vss 4.1f
Cw22 xmiddle_a_left xmiddle_b_left 0.05f
Cw23 latch outp_middle 0.0e-15
.ends

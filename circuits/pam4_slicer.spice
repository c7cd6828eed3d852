* PAM4 slicer top level, included by the benches

.subckt pam4_slicer vdd vss vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower calibrate code_upper_5 code_upper_4 code_upper_3 code_upper_2 code_upper_1 code_upper_0 code_middle_5 code_middle_4 code_middle_3 code_middle_2 code_middle_1 code_middle_0 code_lower_5 code_lower_4 code_lower_3 code_lower_2 code_lower_1 code_lower_0

* thresholds
xladder vref ladder_67 ladder_68 ladder_69 tap_n ladder_71 ladder_72 ladder_73 ladder_74 tap_c ladder_76 ladder_77 ladder_78 ladder_79 tap_p ladder_81 ladder_82 ladder_83 ladder_84 vss threshold_ladder

* offset trim
xtrim calibrate code_upper_5 code_upper_4 code_upper_3 code_upper_2 code_upper_1 code_upper_0 code_middle_5 code_middle_4 code_middle_3 code_middle_2 code_middle_1 code_middle_0 code_lower_5 code_lower_4 code_lower_3 code_lower_2 code_lower_1 code_lower_0 ladder_67 ladder_68 ladder_69 tap_n ladder_71 ladder_72 ladder_73 ladder_74 tap_c ladder_76 ladder_77 ladder_78 ladder_79 tap_p ladder_81 ladder_82 ladder_83 ladder_84 refp_upper refn_upper refp_middle refn_middle refp_lower refn_lower vdd vss reference_trim

* clock
xclock clk latch vdd vss clock_buffer

* comparators
xbank inp inn refp_upper refn_upper refp_middle refn_middle refp_lower refn_lower latch outp_upper outn_upper outp_middle outn_middle outp_lower outn_lower vdd vss comparator_bank

* hold latches, outn sets and outp resets
xhold_upper outn_upper outp_upper q_upper q_n_upper vdd vss sr_latch
xhold_middle outn_middle outp_middle q_middle q_n_middle vdd vss sr_latch
xhold_lower outn_lower outp_lower q_lower q_n_lower vdd vss sr_latch

.ends pam4_slicer

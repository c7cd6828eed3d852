* PAM4 slicer top level, included by the benches

.subckt pam4_slicer vdd vss vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower

* thresholds
xladder vref tap_p tap_c tap_n vss threshold_ladder

* clock
xclock clk latch vdd vss clock_buffer

* comparators
xbank inp inn tap_p tap_c tap_n latch outp_upper outn_upper outp_middle outn_middle outp_lower outn_lower vdd vss comparator_bank

* hold latches, outn sets and outp resets
xhold_upper outn_upper outp_upper q_upper q_n_upper vdd vss sr_latch
xhold_middle outn_middle outp_middle q_middle q_n_middle vdd vss sr_latch
xhold_lower outn_lower outp_lower q_lower q_n_lower vdd vss sr_latch

.ends pam4_slicer

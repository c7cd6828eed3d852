* Stand-in slicer for the trim bench

* A test input, not part of the IP. It has the ports of pam4_slicer with the
* trim's calibrate and code pins, and the nets that the trim bench probes. Each
* slice's threshold is its tap difference in normal operation and zero in
* calibration, plus its offset, plus (code - 32) times its step and its code
* sign. The test sets every parameter below before including this file.
*
* offset_<slice>, step_<slice>  threshold terms in volts
* sign_<slice>                  +1, or -1 for a code whose sign is swapped
* flip_start, flip_stop         decisions of every slice in calibration inverted on edges inside this window
* stuck_upper                   1 holds q_upper and q_n_upper halfway
* shift_upper                   added to the upper threshold in normal operation only

.subckt pam4_slicer vdd vss vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower
+ calibrate code_upper_5 code_upper_4 code_upper_3 code_upper_2 code_upper_1 code_upper_0
+ code_middle_5 code_middle_4 code_middle_3 code_middle_2 code_middle_1 code_middle_0
+ code_lower_5 code_lower_4 code_lower_3 code_lower_2 code_lower_1 code_lower_0

* ladder, 90 units as five resistors
rladder1 tap_n vss 70k
rladder2 tap_c tap_n 5k
rladder3 ladder_76 tap_c 1k
rladder4 tap_p ladder_76 4k
rladder5 vref tap_p 10k

* latch line
blatch latch_drive vss v = v(clk)
rlatch latch_drive latch 1k
clatch latch vss 10f
* The slices decide on a delayed copy, so that the held state reads at the latch's
* rise and the decision at its fall, as on the transistors.
rwindow latch window 20k
cwindow window vss 10f

* codes and mode
bupper code_value_upper vss v = 32 * (v(code_upper_5) > v(vdd) / 2) + 16 * (v(code_upper_4) > v(vdd) / 2)
+ + 8 * (v(code_upper_3) > v(vdd) / 2) + 4 * (v(code_upper_2) > v(vdd) / 2)
+ + 2 * (v(code_upper_1) > v(vdd) / 2) + (v(code_upper_0) > v(vdd) / 2)
bmiddle code_value_middle vss v = 32 * (v(code_middle_5) > v(vdd) / 2) + 16 * (v(code_middle_4) > v(vdd) / 2)
+ + 8 * (v(code_middle_3) > v(vdd) / 2) + 4 * (v(code_middle_2) > v(vdd) / 2)
+ + 2 * (v(code_middle_1) > v(vdd) / 2) + (v(code_middle_0) > v(vdd) / 2)
blower code_value_lower vss v = 32 * (v(code_lower_5) > v(vdd) / 2) + 16 * (v(code_lower_4) > v(vdd) / 2)
+ + 8 * (v(code_lower_3) > v(vdd) / 2) + 4 * (v(code_lower_2) > v(vdd) / 2)
+ + 2 * (v(code_lower_1) > v(vdd) / 2) + (v(code_lower_0) > v(vdd) / 2)
bnormal normal vss v = v(calibrate) > v(vdd) / 2 ? 0 : 1

* thresholds
bthreshold_upper threshold_upper vss v = v(normal) * (v(tap_p) - v(tap_n) + {shift_upper}) + {offset_upper}
+ + {sign_upper} * (v(code_value_upper) - 32) * {step_upper}
bthreshold_middle threshold_middle vss v = {offset_middle} + {sign_middle} * (v(code_value_middle) - 32) * {step_middle}
bthreshold_lower threshold_lower vss v = v(normal) * (v(tap_n) - v(tap_p)) + {offset_lower}
+ + {sign_lower} * (v(code_value_lower) - 32) * {step_lower}

* inverted decisions, in calibration only
bflip flip vss v = (time > {flip_start} && time < {flip_stop} && v(calibrate) > v(vdd) / 2) ? 1 : 0

* comparators
* outn falls above the threshold and outp below it while latch is high.
bdecide_upper decide_upper vss v = ((v(inp) - v(inn) > v(threshold_upper)) != (v(flip) > 0.5)) ? 1 : 0
bdecide_middle decide_middle vss v = ((v(inp) - v(inn) > v(threshold_middle)) != (v(flip) > 0.5)) ? 1 : 0
bdecide_lower decide_lower vss v = ((v(inp) - v(inn) > v(threshold_lower)) != (v(flip) > 0.5)) ? 1 : 0
bupper_n drive_n_upper vss v = (v(window) > v(vdd) / 2 && v(decide_upper) > 0.5) ? 0 : v(vdd)
bupper_p drive_p_upper vss v = (v(window) > v(vdd) / 2 && v(decide_upper) < 0.5) ? 0 : v(vdd)
bmiddle_n drive_n_middle vss v = (v(window) > v(vdd) / 2 && v(decide_middle) > 0.5) ? 0 : v(vdd)
bmiddle_p drive_p_middle vss v = (v(window) > v(vdd) / 2 && v(decide_middle) < 0.5) ? 0 : v(vdd)
blower_n drive_n_lower vss v = (v(window) > v(vdd) / 2 && v(decide_lower) > 0.5) ? 0 : v(vdd)
blower_p drive_p_lower vss v = (v(window) > v(vdd) / 2 && v(decide_lower) < 0.5) ? 0 : v(vdd)
rupper_n drive_n_upper outn_upper 1k
rupper_p drive_p_upper outp_upper 1k
rmiddle_n drive_n_middle outn_middle 1k
rmiddle_p drive_p_middle outp_middle 1k
rlower_n drive_n_lower outn_lower 1k
rlower_p drive_p_lower outp_lower 1k
cupper_n outn_upper vss 10f
cupper_p outp_upper vss 10f
cmiddle_n outn_middle vss 10f
cmiddle_p outp_middle vss 10f
clower_n outn_lower vss 10f
clower_p outp_lower vss 10f

* hold latches, outn sets and outp resets
xhold_upper outn_upper outp_upper q_upper q_n_upper vdd vss hold_stand_in stuck={stuck_upper}
xhold_middle outn_middle outp_middle q_middle q_n_middle vdd vss hold_stand_in stuck=0
xhold_lower outn_lower outp_lower q_lower q_n_lower vdd vss hold_stand_in stuck=0

.ends pam4_slicer

.subckt hold_stand_in set_n reset_n q q_n vdd vss stuck=0
* Smooth NAND gates, so that the operating point converges with the held states set.
* A stuck latch sits halfway, as a metastable one would.
bset q_drive vss v = {stuck} > 0.5 ? v(vdd) / 2 : v(vdd) * (1 - 0.25 * (1 + tanh(40 * (v(set_n) - v(vdd) / 2)))
+ * (1 + tanh(40 * (v(q_n) - v(vdd) / 2))))
breset q_n_drive vss v = {stuck} > 0.5 ? v(vdd) / 2 : v(vdd) * (1 - 0.25 * (1 + tanh(40 * (v(reset_n) - v(vdd) / 2)))
+ * (1 + tanh(40 * (v(q) - v(vdd) / 2))))
rset q_drive q 1k
rreset q_n_drive q_n 1k
cset q vss 10f
creset q_n vss 10f
.ends hold_stand_in

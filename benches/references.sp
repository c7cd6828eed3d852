* references: distance of each slice's references from their taps at code 32, calibrate low

.include circuits/pam4_slicer.spice
.include benches/trim_code.spice

* supplies and reference
vdd vdd 0 {vdd}
vref vref_source 0 1.2
rref vref_source vref 50

* clock low, inputs at the common mode
vclk clk 0 0
vinp inp 0 1.0
vinn inn 0 1.0

x1 vdd 0 vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower calibrate code_upper_5 code_upper_4 code_upper_3 code_upper_2 code_upper_1 code_upper_0 code_middle_5 code_middle_4 code_middle_3 code_middle_2 code_middle_1 code_middle_0 code_lower_5 code_lower_4 code_lower_3 code_lower_2 code_lower_1 code_lower_0 pam4_slicer

.control
op

.include benches/references_measure.inc
quit 0
.endc

.end

* pam4 bench: 100-symbol PAM4 pattern through the three slices

.include circuits/pam4_slicer.spice
.include benches/trim_code.spice

.include benches/output_load.spice

* supply and reference
vdd_source vdd 0 {vdd}
vref_source vref_source 0 1.2
rref vref_source vref 50

* input pattern through 50 ohm
.include benches/pam4_stimulus.spice
rinp inp_source inp 50
rinn inn_source inn 50

* clock through 50 ohm, rising at each symbol centre
vclk_source clk_source 0 pulse(0 {vdd} 3.4n 200p 200p 2.3n 5n)
rclk clk_source clk 50

x1 vdd 0 vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower calibrate code_upper_5 code_upper_4 code_upper_3 code_upper_2 code_upper_1 code_upper_0 code_middle_5 code_middle_4 code_middle_3 code_middle_2 code_middle_1 code_middle_0 code_lower_5 code_lower_4 code_lower_3 code_lower_2 code_lower_1 code_lower_0 pam4_slicer

xload1 q_upper vdd 0 output_load
xload2 q_n_upper vdd 0 output_load
xload3 q_middle vdd 0 output_load
xload4 q_n_middle vdd 0 output_load
xload5 q_lower vdd 0 output_load
xload6 q_n_lower vdd 0 output_load

.control
save v(vdd) v(clk) v(q_upper) v(q_middle) v(q_lower) i(vdd_source) i(vref_source)
tran 20p 514n

* power over the judged symbols
meas tran supply_charge integ i(vdd_source) from=11n to=511n
meas tran ladder_charge integ i(vref_source) from=11n to=511n
let supply = v(vdd)[0]
let power_mw = -1e3 * (supply_charge * supply + ladder_charge * 1.2) / 500e-9
let ladder_ua = -1e6 * ladder_charge / 500e-9
print power_mw ladder_ua

set wr_singlescale
set wr_vecnames
wrdata pam4.txt v(clk) v(q_upper) v(q_middle) v(q_lower)
.endc

.end

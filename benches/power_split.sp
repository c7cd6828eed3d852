* power split: PAM4 pattern at 200 MHz, one supply meter a block

.include circuits/pam4_slicer.spice

.include benches/output_load.spice
.include benches/trim_code.spice

* one supply a block, all at vdd
vbank bank_vdd 0 {vdd}
vclock_supply clock_vdd 0 {vdd}
vhold hold_vdd 0 {vdd}
vtrim trim_vdd 0 {vdd}
vload load_vdd 0 {vdd}
vref_source vref_source 0 1.2
rref vref_source vref 50

* input pattern through 50 ohm
.include benches/pam4_stimulus.spice
rinp inp_source inp 50
rinn inn_source inn 50

* clock through 50 ohm, rising at each symbol centre
vclk_source clk_source 0 pulse(0 {vdd} 3.4n 200p 200p 2.3n 5n)
rclk clk_source clk 50

* the slicer's blocks as pam4_slicer connects them
xladder vref ladder_67 ladder_68 ladder_69 tap_n ladder_71 ladder_72 ladder_73 ladder_74 tap_c ladder_76 ladder_77 ladder_78 ladder_79 tap_p ladder_81 ladder_82 ladder_83 ladder_84 0 threshold_ladder
xtrim calibrate code_upper_5 code_upper_4 code_upper_3 code_upper_2 code_upper_1 code_upper_0 code_middle_5 code_middle_4 code_middle_3 code_middle_2 code_middle_1 code_middle_0 code_lower_5 code_lower_4 code_lower_3 code_lower_2 code_lower_1 code_lower_0 ladder_67 ladder_68 ladder_69 tap_n ladder_71 ladder_72 ladder_73 ladder_74 tap_c ladder_76 ladder_77 ladder_78 ladder_79 tap_p ladder_81 ladder_82 ladder_83 ladder_84 refp_upper refn_upper refp_middle refn_middle refp_lower refn_lower trim_vdd 0 reference_trim
xclock clk latch clock_vdd 0 clock_buffer
xbank inp inn refp_upper refn_upper refp_middle refn_middle refp_lower refn_lower latch outp_upper outn_upper outp_middle outn_middle outp_lower outn_lower bank_vdd 0 comparator_bank
xhold_upper outn_upper outp_upper q_upper q_n_upper hold_vdd 0 sr_latch
xhold_middle outn_middle outp_middle q_middle q_n_middle hold_vdd 0 sr_latch
xhold_lower outn_lower outp_lower q_lower q_n_lower hold_vdd 0 sr_latch

xload1 q_upper load_vdd 0 output_load
xload2 q_n_upper load_vdd 0 output_load
xload3 q_middle load_vdd 0 output_load
xload4 q_n_middle load_vdd 0 output_load
xload5 q_lower load_vdd 0 output_load
xload6 q_n_lower load_vdd 0 output_load

.control
save v(bank_vdd) i(vbank) i(vclock_supply) i(vhold) i(vtrim) i(vload) i(vref_source)
tran 20p 514n

* charge over the judged symbols, as in the pam4 bench
meas tran bank_charge integ i(vbank) from=11n to=511n > /dev/null
meas tran clock_charge integ i(vclock_supply) from=11n to=511n > /dev/null
meas tran hold_charge integ i(vhold) from=11n to=511n > /dev/null
meas tran trim_charge integ i(vtrim) from=11n to=511n > /dev/null
meas tran load_charge integ i(vload) from=11n to=511n > /dev/null
meas tran ladder_charge integ i(vref_source) from=11n to=511n > /dev/null
let supply = v(bank_vdd)[0]
let bank_mw = -1e3 * bank_charge * supply / 500e-9
let clock_mw = -1e3 * clock_charge * supply / 500e-9
let hold_mw = -1e3 * hold_charge * supply / 500e-9
let trim_mw = -1e3 * trim_charge * supply / 500e-9
let load_mw = -1e3 * load_charge * supply / 500e-9
let ladder_mw = -1e3 * ladder_charge * 1.2 / 500e-9
let total_mw = bank_mw + clock_mw + hold_mw + trim_mw + load_mw + ladder_mw
echo "bank_mw = $&bank_mw"
echo "clock_mw = $&clock_mw"
echo "hold_mw = $&hold_mw"
echo "trim_mw = $&trim_mw"
echo "load_mw = $&load_mw"
echo "ladder_mw = $&ladder_mw"
echo "total_mw = $&total_mw"
.endc

.end

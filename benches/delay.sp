* delay: bench clock to held output at 5 mV overdrive, every slice, both edges

.include circuits/pam4_slicer.spice
.include benches/trim_code.spice

.include benches/output_load.spice

* nominal thresholds
.param threshold = {2*1.2/18}
.param step = 5m
.param common = 1.0

* symbols
* Three per slice: threshold - 5 mV sets q to 0, + 5 mV raises it, - 5 mV lowers it.
.param d0 = {threshold - step}
.param d1 = {threshold + step}
.param d2 = {threshold - step}
.param d3 = {-step}
.param d4 = {step}
.param d5 = {-step}
.param d6 = {-threshold - step}
.param d7 = {-threshold + step}
.param d8 = {-threshold - step}

* supplies and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 1.2
rreference vref_source vref 50

* clock
* 5 ns period, 50% point of each rising edge at the centre of a symbol.
vclock clk_source 0 pulse(0 {vdd} 2.4n 200p 200p 2.3n 5n)
rclock clk_source clk 50

* differential input, common mode 1.0 V
vinp inp_source 0 pwl(
+ 0 {common + d0/2} 5n {common + d0/2}
+ 5.2n {common + d1/2} 10n {common + d1/2}
+ 10.2n {common + d2/2} 15n {common + d2/2}
+ 15.2n {common + d3/2} 20n {common + d3/2}
+ 20.2n {common + d4/2} 25n {common + d4/2}
+ 25.2n {common + d5/2} 30n {common + d5/2}
+ 30.2n {common + d6/2} 35n {common + d6/2}
+ 35.2n {common + d7/2} 40n {common + d7/2}
+ 40.2n {common + d8/2})
vinn inn_source 0 pwl(
+ 0 {common - d0/2} 5n {common - d0/2}
+ 5.2n {common - d1/2} 10n {common - d1/2}
+ 10.2n {common - d2/2} 15n {common - d2/2}
+ 15.2n {common - d3/2} 20n {common - d3/2}
+ 20.2n {common - d4/2} 25n {common - d4/2}
+ 25.2n {common - d5/2} 30n {common - d5/2}
+ 30.2n {common - d6/2} 35n {common - d6/2}
+ 35.2n {common - d7/2} 40n {common - d7/2}
+ 40.2n {common - d8/2})
rinp inp_source inp 50
rinn inn_source inn 50

x1 vdd 0 vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower calibrate code_upper_5 code_upper_4 code_upper_3 code_upper_2 code_upper_1 code_upper_0 code_middle_5 code_middle_4 code_middle_3 code_middle_2 code_middle_1 code_middle_0 code_lower_5 code_lower_4 code_lower_3 code_lower_2 code_lower_1 code_lower_0 pam4_slicer

* copy of the hold latch for its trip point
* Swept alone in a DC analysis, so the comparators' outputs need not be held.
vtrip trip_input 0 {vdd}
xtrip trip_input trip_input trip_q trip_q_n vdd 0 sr_latch

* held output loads
xload1 q_upper vdd 0 output_load
xload2 q_n_upper vdd 0 output_load
xload3 q_middle vdd 0 output_load
xload4 q_n_middle vdd 0 output_load
xload5 q_lower vdd 0 output_load
xload6 q_n_lower vdd 0 output_load

.control
* trip point of the input stage
* The input at which the buffer's second inverter crosses vdd/2, so that a skewed
* second inverter is counted with the first.
* Vectors made before the first analysis live in the constants plot and survive destroy.
let trip_set = -1
let trip_reset = -1
let half_supply = 0
dc vtrip 0 2.0 1m
let half_supply = v(vdd)[0]/2
let set_found = -1
let reset_found = -1
meas dc set_found when v(xtrip.set_buffered)=$&half_supply cross=1 > /dev/null
meas dc reset_found when v(xtrip.reset_buffered)=$&half_supply cross=1 > /dev/null
let trip_set = set_found
let trip_reset = reset_found
if trip_set <= 0 or trip_reset <= 0
  echo "error: no trip point of the hold latch's input stage"
  quit 1
end
destroy all

save v(vdd) v(clk) v(inp) v(inn) v(x1.latch)
save v(q_upper) v(q_middle) v(q_lower)
save v(x1.outp_upper) v(x1.outn_upper) v(x1.outp_middle) v(x1.outn_middle)
save v(x1.outp_lower) v(x1.outn_lower)
tran 5p 46n

.include benches/delay_measure.inc
.endc

.end

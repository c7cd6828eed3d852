* noise: input-referred noise of the middle slice at its balanced point, an estimate from .noise

.include benches/output_load.spice
.include benches/trim_code.spice

.param common = 1.0

* supplies and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 dc 1.2 ac 1
rreference vref_source vref 50

* latch held high
* Held at 0.9 vdd, the level of the model's slope instant, the switches conduct, the reset
* switches are off and equal inputs leave both outputs at the metastable point where the
* latch amplifies, so every device that sets a decision is biased as at that decision.
vlatch latch_source 0 {0.9*vdd}
rlatch latch_source latch 50

* differential input, both sides at the middle threshold
* The 50 ohm source resistors are made silent, since their noise belongs to the stage that drives the slicer.
vcommon common 0 {common}
vdifferential differential 0 dc 0 ac 1
einp inp_source common differential 0 0.5
einn inn_source common differential 0 -0.5
rinp inp_source inp 50 noisy=0
rinn inn_source inn 50 noisy=0

* blocks with their next stages
xladder vref ladder_67 ladder_68 ladder_69 tap_n ladder_71 ladder_72 ladder_73 ladder_74 tap_c ladder_76 ladder_77 ladder_78 ladder_79 tap_p ladder_81 ladder_82 ladder_83 ladder_84 0 threshold_ladder
xtrim calibrate code_upper_5 code_upper_4 code_upper_3 code_upper_2 code_upper_1 code_upper_0 code_middle_5 code_middle_4 code_middle_3 code_middle_2 code_middle_1 code_middle_0 code_lower_5 code_lower_4 code_lower_3 code_lower_2 code_lower_1 code_lower_0 ladder_67 ladder_68 ladder_69 tap_n ladder_71 ladder_72 ladder_73 ladder_74 tap_c ladder_76 ladder_77 ladder_78 ladder_79 tap_p ladder_81 ladder_82 ladder_83 ladder_84 refp_upper refn_upper refp_middle refn_middle refp_lower refn_lower vdd 0 reference_trim
xbank inp inn refp_upper refn_upper refp_middle refn_middle refp_lower refn_lower latch outp_upper outn_upper outp_middle outn_middle outp_lower outn_lower vdd 0 comparator_bank
xhold_upper outn_upper outp_upper q_upper q_n_upper vdd 0 sr_latch
xhold_middle outn_middle outp_middle q_middle q_n_middle vdd 0 sr_latch
xhold_lower outn_lower outp_lower q_lower q_n_lower vdd 0 sr_latch
xload1 q_upper vdd 0 output_load
xload2 q_n_upper vdd 0 output_load
xload3 q_middle vdd 0 output_load
xload4 q_n_middle vdd 0 output_load
xload5 q_lower vdd 0 output_load
xload6 q_n_lower vdd 0 output_load

* circuit temperature as a voltage
btemperature temperature 0 v = temper

.control
* band
* The upper edge is 1/(2 x 100 ps), an aperture at the short end of the 120 to 200 ps
* that the outputs take to reach the balanced plateau, and the lower edge lies below the
* 200 Hz that a record of a million symbols (5 ms) sees, so the estimate errs high. The
* band spans whole decades, so that the sweep ends on its upper edge.
let noise_start = 50
let noise_stop = 5e9

.include benches/noise_measure.inc
quit 0
.endc

.end

* Trim pins of the slicer, from each slice's code and the calibration level
* Code 32, the midpoint, puts every reference on its tap.

.param calibrate_level=0 code_upper=32 code_middle=32 code_lower=32

vcalibrate calibrate 0 {calibrate_level*vdd}
vcode_upper_5 code_upper_5 0 {vdd*(floor(code_upper/32)-2*floor(code_upper/64))}
vcode_upper_4 code_upper_4 0 {vdd*(floor(code_upper/16)-2*floor(code_upper/32))}
vcode_upper_3 code_upper_3 0 {vdd*(floor(code_upper/8)-2*floor(code_upper/16))}
vcode_upper_2 code_upper_2 0 {vdd*(floor(code_upper/4)-2*floor(code_upper/8))}
vcode_upper_1 code_upper_1 0 {vdd*(floor(code_upper/2)-2*floor(code_upper/4))}
vcode_upper_0 code_upper_0 0 {vdd*(floor(code_upper/1)-2*floor(code_upper/2))}
vcode_middle_5 code_middle_5 0 {vdd*(floor(code_middle/32)-2*floor(code_middle/64))}
vcode_middle_4 code_middle_4 0 {vdd*(floor(code_middle/16)-2*floor(code_middle/32))}
vcode_middle_3 code_middle_3 0 {vdd*(floor(code_middle/8)-2*floor(code_middle/16))}
vcode_middle_2 code_middle_2 0 {vdd*(floor(code_middle/4)-2*floor(code_middle/8))}
vcode_middle_1 code_middle_1 0 {vdd*(floor(code_middle/2)-2*floor(code_middle/4))}
vcode_middle_0 code_middle_0 0 {vdd*(floor(code_middle/1)-2*floor(code_middle/2))}
vcode_lower_5 code_lower_5 0 {vdd*(floor(code_lower/32)-2*floor(code_lower/64))}
vcode_lower_4 code_lower_4 0 {vdd*(floor(code_lower/16)-2*floor(code_lower/32))}
vcode_lower_3 code_lower_3 0 {vdd*(floor(code_lower/8)-2*floor(code_lower/16))}
vcode_lower_2 code_lower_2 0 {vdd*(floor(code_lower/4)-2*floor(code_lower/8))}
vcode_lower_1 code_lower_1 0 {vdd*(floor(code_lower/2)-2*floor(code_lower/4))}
vcode_lower_0 code_lower_0 0 {vdd*(floor(code_lower/1)-2*floor(code_lower/2))}

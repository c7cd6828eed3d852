* Distance of each reference from its tap after an operating point
*
* Included in the references bench's .control section after op, with the slicer as x1.

* each reference less its tap
* The upper slice's threshold is tap_p less tap_n, the lower's tap_n less tap_p.
let refp_upper_mv = (v(x1.refp_upper) - v(x1.tap_p)) * 1000
let refn_upper_mv = (v(x1.refn_upper) - v(x1.tap_n)) * 1000
let refp_middle_mv = (v(x1.refp_middle) - v(x1.tap_c)) * 1000
let refn_middle_mv = (v(x1.refn_middle) - v(x1.tap_c)) * 1000
let refp_lower_mv = (v(x1.refp_lower) - v(x1.tap_n)) * 1000
let refn_lower_mv = (v(x1.refn_lower) - v(x1.tap_p)) * 1000

* largest distance
let reference_error_mv = abs(refp_upper_mv)
if abs(refn_upper_mv) > reference_error_mv
  let reference_error_mv = abs(refn_upper_mv)
end
if abs(refp_middle_mv) > reference_error_mv
  let reference_error_mv = abs(refp_middle_mv)
end
if abs(refn_middle_mv) > reference_error_mv
  let reference_error_mv = abs(refn_middle_mv)
end
if abs(refp_lower_mv) > reference_error_mv
  let reference_error_mv = abs(refp_lower_mv)
end
if abs(refn_lower_mv) > reference_error_mv
  let reference_error_mv = abs(refn_lower_mv)
end

echo "refp_upper_mv = $&refp_upper_mv"
echo "refn_upper_mv = $&refn_upper_mv"
echo "refp_middle_mv = $&refp_middle_mv"
echo "refn_middle_mv = $&refn_middle_mv"
echo "refp_lower_mv = $&refp_lower_mv"
echo "refn_lower_mv = $&refn_lower_mv"
echo "reference_error_mv = $&reference_error_mv"

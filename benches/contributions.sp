* contributions: middle-slice threshold shift for 1 mV of |Vt| on each of M1 to M12, every finger of a device together

.include circuits/pam4_slicer.spice
.include benches/trim_code.spice

.include benches/output_load.spice

* supplies and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 1.2
rreference vref_source vref 50

* clock
* One rising edge, 50% point at 2.5 ns, falling 50% point at 5.0 ns.
vclock clk_source 0 pulse(0 {vdd} 2.4n 200p 200p 2.3n 5n)
rclock clk_source clk 50

* trial input, set by alter
vinp inp_source 0 1.0
vinn inn_source 0 1.0
rinp inp_source inp 50
rinn inn_source inn 50

x1 vdd 0 vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower calibrate code_upper_5 code_upper_4 code_upper_3 code_upper_2 code_upper_1 code_upper_0 code_middle_5 code_middle_4 code_middle_3 code_middle_2 code_middle_1 code_middle_0 code_lower_5 code_lower_4 code_lower_3 code_lower_2 code_lower_1 code_lower_0 pam4_slicer

* held output loads
xload1 q_upper vdd 0 output_load
xload2 q_n_upper vdd 0 output_load
xload3 q_middle vdd 0 output_load
xload4 q_n_middle vdd 0 output_load
xload5 q_lower vdd 0 output_load
xload6 q_n_lower vdd 0 output_load

* held states
* Every trial starts after a held 0 on the middle slice, so hysteresis is the same in all of them.
.ic v(q_upper)=0 v(q_n_upper)={vdd} v(q_middle)=0 v(q_n_middle)={vdd}
.ic v(q_lower)={vdd} v(q_n_lower)=0

.control
* Vectors made before the first analysis live in the constant plot and survive destroy.
let common = 1.0
let window = 20m
let steps = 12
let shift = 1m
let baseline = 0
let lower_end = 0
let upper_end = 0
let middle = 0
let seen_above = 0
let seen_below = 0
let step = 0
let vth_step = 0
let sign = 1
let threshold = 0
let contribution = 0
let index = 0
let v_half = 0
let v_high = 0
let decision = 0
let number = 0
let undecided = 0
let finger_count = 0
let partner_count = 0
let finger_index = 0
let finger_value = 0
let step_low = 0
let step_high = 0
let finger_original = vector(16)*0
let finger_before = vector(16)*0
let partner_before = vector(16)*0
set prefix = x1.xbank.xmiddle

* devices of the slice as drawn fingers, {device}_1 to {device}_{fingers}
* tests/test_contributions.py holds these lists to the schematic.
set devices = ( xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8 xm9 xm10 xm11 xm12 )
set partners = ( xm4 xm3 xm2 xm1 xm6 xm5 xm8 xm7 xm12 xm11 xm10 xm9 )
set fingers = ( 2 2 2 2 4 4 4 4 4 4 4 4 )
set models = ( nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8_lvt pfet_01v8_lvt pfet_01v8 )
* delvto adds to vth0, which is negative for PMOS, so PMOS takes -1 mV.
set signs = ( 1 1 1 1 1 1 1 1 -1 -1 -1 -1 )

op
let v_half = v(vdd)/2
let v_high = 0.9*v(vdd)
destroy all

save v(x1.outp_middle) v(x1.outn_middle) v(x1.latch)

foreach device none $devices
  let index = index + 1

  * threshold step on every finger of this device
  * Its mirror partner's fingers are read as well and must not move.
  if index > 1
    let number = index - 1
    set position = "$&number"
    set partner = $partners[$position]
    set model = $models[$position]
    let sign = $signs[$position]
    let finger_count = $fingers[$position]
    let partner_count = finger_count
.include benches/finger_shift.inc
  end

  * bisection of the middle threshold
  * The window is off centre by 0.37 mV so that no trial sits exactly on the
  * threshold of the mismatch-free slice, where it would never decide.
  let lower_end = -window + 0.37m
  let upper_end = window + 0.37m
  let seen_above = 0
  let seen_below = 0
  let step = 0
  while step < steps
    let middle = (lower_end + upper_end)/2
    let plus = common + middle/2
    let minus = common - middle/2
    alter vinp dc = $&plus
    alter vinn dc = $&minus
    tran 5p 5n
    let v_found = -1e3
    meas tran v_found find v(x1.outp_middle) at=5n > /dev/null
    let out_plus = v_found
    let v_found = -1e3
    meas tran v_found find v(x1.outn_middle) at=5n > /dev/null
    let out_minus = v_found
    let v_found = -1e3
    meas tran v_found find v(x1.latch) at=5n > /dev/null
    let latch_level = v_found
    if out_plus < -100 or out_minus < -100 or latch_level < v_high
      echo "error: trial at $&middle V for $device has no reading before the latch falls"
      quit 1
    end
    * An undecided trial inside a bracket narrower than 0.1 mV sits on the threshold,
    * where the latch cannot resolve the overdrive before the latch line falls. The
    * search ends there. Farther out it is a fault.
    if abs(out_plus - out_minus) < v_half
      destroy all
      if upper_end - lower_end > 0.1m
        echo "error: trial at $&middle V for $device is undecided"
        quit 1
      end
      let lower_end = middle
      let upper_end = middle
      let undecided = undecided + 1
      break
    end
    * outn falls when the input is above the threshold
    let decision = out_minus lt out_plus
    destroy all
    if decision
      let upper_end = middle
      let seen_above = 1
    else
      let lower_end = middle
      let seen_below = 1
    end
    let step = step + 1
  end
  if seen_above = 0 or seen_below = 0
    echo "error: threshold for $device lies outside plus or minus 20 mV"
    quit 1
  end
  let threshold = (lower_end + upper_end)/2

  if index = 1
    let baseline = threshold
    let threshold_mv = threshold*1e3
    echo "threshold_mv = $&threshold_mv"
  else
    let contribution = (threshold - baseline)/shift
    echo {$device}_vth_step_mv = $&vth_step
    echo {$device}_mv_per_mv = $&contribution
.include benches/finger_restore.inc
  end
end
echo "undecided_ends = $&undecided"
.endc

.end

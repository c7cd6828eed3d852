* Threshold step on every finger of one device
*
* Included in a .control loop. The caller sets the strings prefix (the instance
* path of the slice), device, partner and model, and makes shift, sign,
* finger_count, partner_count, finger_index, finger_value, vth_step, the
* vectors finger_original, finger_before and partner_before of 16 entries, and
* the threshold steps step_low and step_high before its first simulation, so
* that they live in the constants plot. A device's fingers are
* {device}_1 to {device}_{finger_count}.
*
* Every finger takes sign times shift on delvto at once, since each finger
* draws its own mismatch and the device's threshold is all of them. Each must
* then move its threshold by shift and no finger of the mirror partner may move.
* vth_step is the mean step in mV. finger_restore.inc puts the fingers back.

* inputs
if finger_count < 1 | finger_count > 16 | partner_count < 1 | partner_count > 16
  echo "error: $device has $&finger_count fingers and $partner $&partner_count"
  quit 1
end
if sign <> 1 & sign <> -1
  echo "error: sign of $device is not +1 or -1"
  quit 1
end
if shift <= 0
  echo "error: no threshold step for $device"
  quit 1
end

* thresholds before
op
let finger_index = 1
while finger_index <= finger_count
  set finger = {$device}_$&finger_index
  set instance = @m.{$prefix}.{$finger}.msky130_fd_pr__{$model}
  let finger_value = -1e3
  let finger_value = {$instance}[vth]
  if finger_value = -1e3
    echo "error: no finger $finger of $model in $prefix"
    quit 1
  end
  let finger_before[finger_index - 1] = finger_value
  let finger_original[finger_index - 1] = {$instance}[delvto]
  let finger_index = finger_index + 1
end
let finger_index = 1
while finger_index <= partner_count
  set finger = {$partner}_$&finger_index
  set instance = @m.{$prefix}.{$finger}.msky130_fd_pr__{$model}
  let finger_value = -1e3
  let finger_value = {$instance}[vth]
  if finger_value = -1e3
    echo "error: no finger $finger of $model in $prefix"
    quit 1
  end
  let partner_before[finger_index - 1] = finger_value
  let finger_index = finger_index + 1
end
destroy all

* every finger together
* delvto adds to vth0, which is negative for PMOS, so PMOS takes sign -1.
let finger_index = 1
while finger_index <= finger_count
  set finger = {$device}_$&finger_index
  set instance = @m.{$prefix}.{$finger}.msky130_fd_pr__{$model}
  let finger_value = finger_original[finger_index - 1] + sign*shift
  alter {$instance}[delvto] = $&finger_value
  let finger_index = finger_index + 1
end

* thresholds after
op
let vth_step = 0
let step_low = 1e3
let step_high = -1e3
let finger_index = 1
while finger_index <= finger_count
  set finger = {$device}_$&finger_index
  set instance = @m.{$prefix}.{$finger}.msky130_fd_pr__{$model}
  let finger_value = ({$instance}[vth] - finger_before[finger_index - 1])*1e3
  let vth_step = vth_step + finger_value/finger_count
  if finger_value < step_low
    let step_low = finger_value
  end
  if finger_value > step_high
    let step_high = finger_value
  end
  let finger_index = finger_index + 1
end
if abs(step_low - shift*1e3) > 0.01 | abs(step_high - shift*1e3) > 0.01
  echo "error: the fingers of $device moved their Vt by $&step_low to $&step_high mV, not the step of $&shift V"
  quit 1
end
let finger_index = 1
while finger_index <= partner_count
  set finger = {$partner}_$&finger_index
  set instance = @m.{$prefix}.{$finger}.msky130_fd_pr__{$model}
  let finger_value = ({$instance}[vth] - partner_before[finger_index - 1])*1e3
  if abs(finger_value) > 0.001
    echo "error: $finger moved by $&finger_value mV with $device"
    quit 1
  end
  let finger_index = finger_index + 1
end
destroy all

* Every finger of one device back to its delvto before finger_shift.inc
*
* Included after finger_shift.inc, with the same device, model, prefix and
* finger_count, and finger_original as it left it.

let finger_index = 1
while finger_index <= finger_count
  set finger = {$device}_$&finger_index
  set instance = @m.{$prefix}.{$finger}.msky130_fd_pr__{$model}
  let finger_value = finger_original[finger_index - 1]
  alter {$instance}[delvto] = $&finger_value
  let finger_index = finger_index + 1
end

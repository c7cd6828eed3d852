* Trim search, one step of a successive approximation of three slices at once
*
* Included in a .control loop right after a calibration trial, while the trial's
* transient is the current plot. The trial is one transient of 1 + N clock
* periods at a held input, run from its operating point with the code sources
* already at the trial codes, so a code never changes inside an evaluation. The
* caller makes supply, trim_count (N), trim_delay, trim_weight, trim_code_upper,
* trim_code_middle, trim_code_lower, trim_done and trim_steps before its first
* simulation, so that they live in the constants plot, sets trim_weight = 32,
* each code and its sources to 32, trim_done = 0 and trim_steps = 0 for each
* search, and loops while trim_done = 0. The transient must hold v(clk),
* v(calibrate), v(q_upper), v(q_middle), v(q_lower) and the 18 code pins
* v(code_upper_5) to v(code_lower_0).
* The step destroys the trial's plot and sets the code sources vcode_upper_5 to
* vcode_lower_0 to the next trial codes, or to the final codes after bit 0.
*
* q of a slice is 1 when its threshold plus offset lies below the held input, so
* a majority of ones keeps the trial bit and a majority of zeros clears it. The
* first decision after the change is dropped (design review R34); here it also
* overwrites the hold latch's state from the operating point. The transient has
* no noise, so N is a short majority count, odd so that no vote can tie.

* inputs
if trim_done <> 0
  echo "trim: step after the search ended"
  quit 1
end
if trim_count < 1 | trim_count > 255 | floor(trim_count) <> trim_count | trim_count % 2 <> 1
  echo "trim: majority count is not an odd count from 1 to 255"
  quit 1
end
if supply <= 0
  echo "trim: no supply"
  quit 1
end
if trim_delay < 2n | trim_delay > 4.5n
  echo "trim: sampling delay outside 2.0 to 4.5 ns after the edge"
  quit 1
end
let trim_expected = -1
if trim_weight = 32
  let trim_expected = 0
end
if trim_weight = 16
  let trim_expected = 1
end
if trim_weight = 8
  let trim_expected = 2
end
if trim_weight = 4
  let trim_expected = 3
end
if trim_weight = 2
  let trim_expected = 4
end
if trim_weight = 1
  let trim_expected = 5
end
if trim_expected < 0
  echo "trim: trial weight is not a bit of a 6-bit code"
  quit 1
end

* trial count
if trim_steps >= 6
  echo "trim: no end after 6 steps"
  quit 1
end
if trim_steps <> trim_expected
  echo "trim: step count does not match the trial bit"
  quit 1
end
let trim_steps = trim_steps + 1

* trial codes
* Bits above the trial bit are already decided, the trial bit is set and the
* bits below it are still clear.
foreach trim_slice upper middle lower
  let trim_code = trim_code_$trim_slice
  if trim_code < 0 | trim_code > 63 | floor(trim_code) <> trim_code
    echo "trim: code of the $trim_slice slice is not 0 to 63"
    quit 1
  end
  if trim_code % (2 * trim_weight) <> trim_weight
    echo "trim: code of the $trim_slice slice does not hold the trial bit alone below it"
    quit 1
  end
end

* code pins and calibration through the trial
* Each pin must sit at its bit's level over the whole transient.
let trim_low = vecmin(v(calibrate))
if trim_low < 0.95 * supply
  echo "trim: calibrate is not high through the trial"
  quit 1
end
foreach trim_slice upper middle lower
  let trim_code = trim_code_$trim_slice
  let trim_bit_weight = 32
  foreach trim_bit _5 _4 _3 _2 _1 _0
    let trim_level = supply * (floor(trim_code / trim_bit_weight) - 2 * floor(trim_code / (2 * trim_bit_weight)))
    let trim_low = vecmin(v(code_$trim_slice$trim_bit))
    let trim_high = vecmax(v(code_$trim_slice$trim_bit))
    if trim_low < trim_level - 0.05 * supply | trim_high > trim_level + 0.05 * supply
      echo "trim: pin code_$trim_slice$trim_bit is not at the trial code through the trial"
      quit 1
    end
    let trim_bit_weight = trim_bit_weight / 2
  end
end

* clock edges
* Samples fall within one period of their edge, and the last one inside the transient.
let trim_half = supply / 2
let trim_first = -1
let trim_second = -1
meas tran trim_first when v(clk)=$&trim_half rise=1 > /dev/null
meas tran trim_second when v(clk)=$&trim_half rise=2 > /dev/null
if trim_first < 0 | trim_second < 0
  echo "trim: clock edges not found"
  quit 1
end
if trim_delay >= trim_second - trim_first
  echo "trim: sampling delay not within one clock period"
  quit 1
end

* held decisions
* The first edge's decision is dropped, and the next N are read from q.
let trim_ones_upper = 0
let trim_ones_middle = 0
let trim_ones_lower = 0
let trim_k = 2
while trim_k <= trim_count + 1
  let trim_edge = -1
  meas tran trim_edge when v(clk)=$&trim_half rise=$&trim_k > /dev/null
  if trim_edge < 0
    echo "trim: clock edge $&trim_k not found"
    quit 1
  end
  let trim_sample = trim_edge + trim_delay
  foreach trim_slice upper middle lower
    let trim_level = -1
    meas tran trim_level find v(q_$trim_slice) at=$&trim_sample > /dev/null
    if trim_level = -1
      echo "trim: q_$trim_slice not read after clock edge $&trim_k"
      quit 1
    end
    if trim_level > 0.2 * supply & trim_level < 0.8 * supply
      echo "trim: undecided read of q_$trim_slice after clock edge $&trim_k"
      quit 1
    end
    if trim_level >= 0.8 * supply
      let trim_ones_$trim_slice = trim_ones_$trim_slice + 1
    end
  end
  let trim_k = trim_k + 1
end
echo "trim: step $&trim_steps, codes $&trim_code_upper $&trim_code_middle $&trim_code_lower, ones $&trim_ones_upper $&trim_ones_middle $&trim_ones_lower of $&trim_count"

* majority
foreach trim_slice upper middle lower
  let trim_ones = trim_ones_$trim_slice
  if 2 * trim_ones = trim_count
    echo "trim: tied vote of the $trim_slice slice"
    quit 1
  end
  if 2 * trim_ones < trim_count
    let trim_code_$trim_slice = trim_code_$trim_slice - trim_weight
  end
end

* next trial bit or the end
if trim_weight = 1
  let trim_done = 1
else
  let trim_weight = trim_weight / 2
  let trim_code_upper = trim_code_upper + trim_weight
  let trim_code_middle = trim_code_middle + trim_weight
  let trim_code_lower = trim_code_lower + trim_weight
end

* code sources
destroy all
foreach trim_slice upper middle lower
  let trim_code = trim_code_$trim_slice
  let trim_bit_weight = 32
  foreach trim_bit _5 _4 _3 _2 _1 _0
    let trim_level = supply * (floor(trim_code / trim_bit_weight) - 2 * floor(trim_code / (2 * trim_bit_weight)))
    alter vcode_$trim_slice$trim_bit dc = trim_level
    let trim_bit_weight = trim_bit_weight / 2
  end
end

* final codes
* A code at 0 or 63 may be the end of the trim's range rather than the balance.
if trim_done = 1
  foreach trim_slice upper middle lower
    let trim_code = trim_code_$trim_slice
    let trim_end = 0
    if trim_code = 0 | trim_code = 63
      let trim_end = 1
    end
    echo "trim_code_$trim_slice = $&trim_code"
    echo "trim_end_$trim_slice = $&trim_end"
  end
end

* Delay, glitch margin and reset residual from the delay bench's transient
*
* Included in the .control block after the transient. The caller saves v(vdd),
* v(clk), v(inp), v(inn), v(x1.latch), v(q_SLICE), v(x1.outp_SLICE) and
* v(x1.outn_SLICE) for the upper, middle and lower slices, and makes trip_set
* and trip_reset in the constants plot before its first analysis. Nine symbols
* of 5 ns, three a slice as the bench applies them.

let failed = 0
let supply = v(vdd)[0]
let half_supply = supply/2
let period_ns = 5

* clock edges and evaluation windows
* Each evaluation runs from the bench clock's rising 50% point to the latch line's fall.
let symbols = 9
let clock_rise = vector(symbols)
let latch_fall = vector(symbols)
let difference = vector(symbols)
let v_plus = 0
let v_minus = 0
let k = 0
while k < symbols
  let count = k + 1
  let t_found = -1
  meas tran t_found when v(clk)=$&half_supply rise=$&count > /dev/null
  let t_edge = t_found
  let t_found = -1
  meas tran t_found when v(x1.latch)=$&half_supply fall=$&count > /dev/null
  let t_end = t_found
  if t_edge < 0 or t_end <= t_edge
    echo "error: no evaluation window for symbol $&k"
    let failed = 1
  else
    let v_found = -1e3
    meas tran v_found find v(inp) at=$&t_edge > /dev/null
    let v_plus = v_found
    let v_found = -1e3
    meas tran v_found find v(inn) at=$&t_edge > /dev/null
    let v_minus = v_found
    if v_plus < -100 or v_minus < -100
      echo "error: no input reading for symbol $&k"
      let failed = 1
    end
  end
  let clock_rise[k] = t_edge
  let latch_fall[k] = t_end
  let difference[k] = v_plus - v_minus
  let k = k + 1
end
if failed = 1
  quit 1
end

* per slice
let nominal = 2*1.2/18
let margin = 1e3
let residual = 0
let delays = vector(6)
let rise_ns = 0
let fall_ns = 0
let s = 0
foreach slice upper middle lower
  if s = 0
    let slice_threshold = nominal
  end
  if s = 1
    let slice_threshold = 0
  end
  if s = 2
    let slice_threshold = -nominal
  end

  * stay-high minimum less the trip point
  * outn drives the set input stage and outp the reset input stage.
  let k = 0
  while k < symbols
    let t_edge = clock_rise[k]
    let t_end = latch_fall[k]
    let v_found = -1e3
    if difference[k] > slice_threshold
      meas tran v_found min v(x1.outp_$slice) from=$&t_edge to=$&t_end > /dev/null
      let trip = trip_reset
    else
      meas tran v_found min v(x1.outn_$slice) from=$&t_edge to=$&t_end > /dev/null
      let trip = trip_set
    end
    if v_found < -100
      echo "error: no stay-high minimum for slice $slice, symbol $&k"
      let failed = 1
    else
      if v_found - trip < margin
        let margin = v_found - trip
      end
    end
    let k = k + 1
  end

  * reset residual
  * Read at the bench clock's rising 50% point, which precedes the latch line's rise by
  * the clock buffer's delay. Later readings carry the common kick of the latch edge
  * through the switches' gate overlap, which is millivolts and hides the residual.
  let k = 1
  while k < symbols
    let t_edge = clock_rise[k]
    let v_found = -1e3
    meas tran v_found find v(x1.latch) at=$&t_edge > /dev/null
    if v_found < -100 or v_found > 0.01*supply
      echo "error: latch line not low at the clock edge of symbol $&k"
      let failed = 1
    end
    foreach side outp outn
      let v_found = -1e3
      meas tran v_found find v(x1.{$side}_$slice) at=$&t_edge > /dev/null
      if v_found < -100
        echo "error: no reset reading of $side for slice $slice, symbol $&k"
        let failed = 1
      else
        let distance = abs(supply - v_found)*1e3
        if distance > residual
          let residual = distance
        end
      end
    end
    let k = k + 1
  end

  * rise after a held 0
  * A q that is not held at 0 before the edge or does not rise within the symbol counts
  * as a full period, 5 ns, so that the delay row fails and the run still gives figures.
  let k = 3*s + 1
  let t_edge = clock_rise[k]
  let t_next = t_edge + 5n
  let rise_ns = period_ns
  let v_found = -1e3
  meas tran v_found find v(q_$slice) at=$&t_edge > /dev/null
  if v_found < -100
    echo "error: no reading of q_$slice before its rise"
    let failed = 1
  end
  if v_found > half_supply
    echo "note: q_$slice not held at 0 before its rise, counted as one period"
  else
    let t_found = -1
    meas tran t_found when v(q_$slice)=$&half_supply rise=1 td=$&t_edge > /dev/null
    if t_found < t_edge or t_found > t_next
      echo "note: q_$slice does not rise within the symbol, counted as one period"
    else
      let rise_ns = (t_found - t_edge)*1e9
    end
  end

  * fall after a held 1
  let k = 3*s + 2
  let t_edge = clock_rise[k]
  let t_next = t_edge + 5n
  let fall_ns = period_ns
  let v_found = -1e3
  meas tran v_found find v(q_$slice) at=$&t_edge > /dev/null
  if v_found < -100
    echo "error: no reading of q_$slice before its fall"
    let failed = 1
  end
  if v_found < half_supply
    echo "note: q_$slice not held at 1 before its fall, counted as one period"
  else
    let t_found = -1
    meas tran t_found when v(q_$slice)=$&half_supply fall=1 td=$&t_edge > /dev/null
    if t_found < t_edge or t_found > t_next
      echo "note: q_$slice does not fall within the symbol, counted as one period"
    else
      let fall_ns = (t_found - t_edge)*1e9
    end
  end

  let position = 2*s
  let delays[position] = rise_ns
  let position = 2*s + 1
  let delays[position] = fall_ns
  let s = s + 1
end

* figures only from a complete run
if failed = 1
  quit 1
end
let k = 0
while k < 6
  let value = delays[k]
  echo "delay_ns = $&value"
  let k = k + 1
end
let trip_point = trip_set
if trip_reset > trip_point
  let trip_point = trip_reset
end
echo "trip_point_v = $&trip_point"
echo "glitch_margin_v = $&margin"
echo "reset_residual_mv = $&residual"

* delay: bench clock to held output at 5 mV overdrive, every slice, both edges

.include circuits/pam4_slicer.spice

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

x1 vdd 0 vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower pam4_slicer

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
.endc

.end

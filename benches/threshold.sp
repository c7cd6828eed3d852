* threshold: error of each slice and move of the outer slices with the input common mode, no mismatch

.include circuits/pam4_slicer.spice
.include benches/trim_code.spice

.include benches/output_load.spice

* trial input
.param vd=0 common=1.0

* held states at the start
* Upper holds 0 and lower holds 1, the states that three of the four PAM4 levels leave.
.ic v(q_upper)=0 v(q_n_upper)={vdd}
.ic v(q_middle)=0 v(q_n_middle)={vdd}
.ic v(q_lower)={vdd} v(q_n_lower)=0

* supplies and reference
vdd vdd 0 {vdd}
vref vref_source 0 1.2
rref vref_source vref 50

* clock, one rising edge at 2.5 ns
vclk clk_source 0 pulse(0 {vdd} 2.4n 200p 200p 2.3n 5n)
rclk clk_source clk 50

* input
vinp inp_source 0 {common+vd/2}
vinn inn_source 0 {common-vd/2}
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

.save v(vdd) v(x1.latch) v(q_upper) v(q_middle) v(q_lower)
.save v(x1.outp_upper) v(x1.outn_upper) v(x1.outp_middle) v(x1.outn_middle)
.save v(x1.outp_lower) v(x1.outn_lower)

.control
* search state, kept in the constants plot
let supply = 0
let latch_level = 0
let nominal = 0
let held_state = 0
let common_level = 0
let lo = 0
let hi = 0
let vtest = 0
let decision = 0
let threshold = 0
let search_phase = 0
let search_state = 0
let search_undecided = 0
let upper_at_reference = 0
let lower_at_reference = 0
let figure = 0
let search = 0
let resolution = 1e-4

* supply from the operating point
op
let supply = v(vdd)
let latch_level = 0.9 * supply
destroy all

* searches
* Each slice at the reference common mode of 1.0 V first, then the outer
* slices with the input common mode 50 mV below and above it.
while search < 7
  if search = 0 | search = 3 | search = 4
    set outp_node = x1.outp_upper
    set outn_node = x1.outn_upper
    set q_node = q_upper
    let nominal = 2 / 18 * 1.2
    let held_state = 0
  end
  if search = 1
    set outp_node = x1.outp_middle
    set outn_node = x1.outn_middle
    set q_node = q_middle
    let nominal = 0
    let held_state = 0
  end
  if search = 2 | search = 5 | search = 6
    set outp_node = x1.outp_lower
    set outn_node = x1.outn_lower
    set q_node = q_lower
    let nominal = -2 / 18 * 1.2
    let held_state = 1
  end
  let common_level = 1.0
  if search = 3 | search = 5
    let common_level = 0.95
  end
  if search = 4 | search = 6
    let common_level = 1.05
  end
  set common_value = "$&common_level"
  alterparam common = $common_value

  * The window sits 10 uV off centre, so no trial falls on the exact balance point
  * of the middle slice, where nothing but numerical noise would decide.
  let lo = nominal - 0.06 + 1e-5
  let hi = nominal + 0.06 + 1e-5
  let vtest = lo
  let search_phase = 0

  while search_phase < 5
    set vtest_value = "$&vtest"
    alterparam vd = $vtest_value
    reset
    tran 10p 5.4n

    * held state at the test edge
    let held_level = 999
    meas tran held_level find v($q_node) when v(x1.latch)=$&latch_level rise=1 > /dev/null
    if held_level = 999
      echo "threshold: held state measure failed"
      quit 1
    end
    if abs(held_level - held_state * supply) > 0.2 * supply
      echo "threshold: held state not as set before the test edge"
      quit 1
    end

    * test evaluation
    * Outputs less than vdd/2 apart when latch falls leave the trial undecided.
    let dp = 999
    let dn = 999
    meas tran dp find v($outp_node) when v(x1.latch)=$&latch_level fall=1 > /dev/null
    meas tran dn find v($outn_node) when v(x1.latch)=$&latch_level fall=1 > /dev/null
    if dp = 999 | dn = 999
      echo "threshold: trial measure failed"
      quit 1
    end
    let decision = 0
    if dp - dn > supply / 2
      let decision = 1
    end
    if dn - dp > supply / 2
      let decision = -1
    end
    destroy all

.include benches/threshold_search.inc
  end

  * results
  * Each move is printed on its own line, so both common modes are judged.
  if search = 0
    let upper_at_reference = threshold
    let figure = (threshold - nominal) * 1000
    echo "threshold_error_upper_mv = $&figure"
  end
  if search = 1
    let figure = (threshold - nominal) * 1000
    echo "threshold_error_middle_mv = $&figure"
  end
  if search = 2
    let lower_at_reference = threshold
    let figure = (threshold - nominal) * 1000
    echo "threshold_error_lower_mv = $&figure"
  end
  if search = 3 | search = 4
    let figure = (threshold - upper_at_reference) * 1000
    echo "common_mode_move_upper_mv = $&figure"
  end
  if search = 5 | search = 6
    let figure = (threshold - lower_at_reference) * 1000
    echo "common_mode_move_lower_mv = $&figure"
  end
  let search = search + 1
end
quit 0
.endc

.end

* Offset of the three slices and hysteresis of the middle slice

.include circuits/pam4_slicer.spice
.include benches/trim_code.spice

* trial inputs
* vd is the differential under test. vp is the differential of the symbol before it,
* equal to vd for a single evaluation and large for a preset evaluation.
.param vd=0 vp=0

* held states at the start
* Without them the SR latches settle in whatever state the operating point finds, and the
* threshold may depend on the held state. Upper holds 0 and lower holds 1, the states that
* three of the four PAM4 levels leave. The middle one starts opposite to its preset, so
* the preset evaluation must flip it.
.param held_upper=0 held_middle=0 held_lower=1
.ic v(q_upper)={held_upper*vdd} v(q_n_upper)={vdd-held_upper*vdd}
.ic v(q_middle)={held_middle*vdd} v(q_n_middle)={vdd-held_middle*vdd}
.ic v(q_lower)={held_lower*vdd} v(q_n_lower)={vdd-held_lower*vdd}

.include benches/output_load.spice

* supplies and reference
vdd vdd 0 {vdd}
vref vref_source 0 1.2
rref vref_source vref 50

* clock, rising edge at the centre of each 5 ns symbol
vclk clk_source 0 pulse(0 {vdd} 2.4n 200p 200p 2.3n 5n)
rclk clk_source clk 50

* input, symbol boundary at 5 ns
vinp inp_source 0 pwl(0 {1+vp/2} 4.9n {1+vp/2} 5.1n {1+vd/2})
vinn inn_source 0 pwl(0 {1-vp/2} 4.9n {1-vp/2} 5.1n {1-vd/2})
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
let preset = 0
let held_state = 0
let lo = 0
let hi = 0
let vtest = 0
let decision = 0
let threshold = 0
let search_phase = 0
let search_state = 0
let search_undecided = 0
let threshold_one = 0
let threshold_zero = 0
let vos = 0
let hysteresis = 0
let search = 0
set time_step = 10p

* search resolution
* The slowest corner, ss_hot, decides a 0.1 mV overdrive 0.8 ns before the
* window closes (doc/offset_search.rst).
let resolution = 1e-4

* supply from the operating point
op
let supply = v(vdd)
let latch_level = 0.9 * supply
destroy all

* searches: upper, middle after a held 1, middle after a held 0, lower
while search < 4
  if search = 0
    set outp_node = x1.outp_upper
    set outn_node = x1.outn_upper
    set q_node = q_upper
    let nominal = 2 / 18 * 1.2
    let preset = 0
    let held_state = 0
  end
  if search = 1
    set outp_node = x1.outp_middle
    set outn_node = x1.outn_middle
    set q_node = q_middle
    let nominal = 0
    let preset = 0.2
    let held_state = 1
    alterparam held_middle = 0
  end
  if search = 2
    let preset = -0.2
    let held_state = 0
    alterparam held_middle = 1
  end
  if search = 3
    set outp_node = x1.outp_lower
    set outn_node = x1.outn_lower
    set q_node = q_lower
    let nominal = -2 / 18 * 1.2
    let preset = 0
    let held_state = 1
  end
  if preset = 0
    set evaluation = 1
    set stop_time = 5.4n
  else
    set evaluation = 2
    set stop_time = 10.4n
  end
  * The window sits 10 uV off centre, so no trial falls on the exact balance point
  * of a mismatch-free middle slice, where nothing but numerical noise would decide.
  let lo = nominal - 0.06 + 1e-5
  let hi = nominal + 0.06 + 1e-5
  let vtest = lo
  let search_phase = 0

  while search_phase < 5
    set vtest_value = "$&vtest"
    alterparam vd = $vtest_value
    if preset = 0
      alterparam vp = $vtest_value
    else
      set preset_value = "$&preset"
      alterparam vp = $preset_value
    end
    reset
    tran $time_step $stop_time

    * preset evaluation
    if preset <> 0
      let dp = 999
      let dn = 999
      meas tran dp find v($outp_node) when v(x1.latch)=$&latch_level fall=1 > /dev/null
      meas tran dn find v($outn_node) when v(x1.latch)=$&latch_level fall=1 > /dev/null
      if dp = 999 | dn = 999
        echo "offset: preset measure failed"
        quit 1
      end
      if preset > 0
        if dp - dn < supply / 2
          echo "offset: preset evaluation did not decide +1"
          quit 1
        end
      else
        if dn - dp < supply / 2
          echo "offset: preset evaluation did not decide -1"
          quit 1
        end
      end
    end

    * held state at the test edge
    let held_level = 999
    meas tran held_level find v($q_node) when v(x1.latch)=$&latch_level rise=$evaluation > /dev/null
    if held_level = 999
      echo "offset: held state measure failed"
      quit 1
    end
    if abs(held_level - held_state * supply) > 0.2 * supply
      echo "offset: held state not as set before the test edge"
      quit 1
    end

    * test evaluation
    * Outputs less than vdd/2 apart when latch falls leave the trial undecided.
    let dp = 999
    let dn = 999
    meas tran dp find v($outp_node) when v(x1.latch)=$&latch_level fall=$evaluation > /dev/null
    meas tran dn find v($outn_node) when v(x1.latch)=$&latch_level fall=$evaluation > /dev/null
    if dp = 999 | dn = 999
      echo "offset: trial measure failed"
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
  let threshold = (lo + hi) / 2
  if search = 0
    let vos = (threshold - nominal) * 1000
    echo "vos_upper_mv = $&vos"
  end
  if search = 1
    let threshold_one = threshold
  end
  if search = 2
    let threshold_zero = threshold
    let vos = ((threshold_one + threshold_zero) / 2 - nominal) * 1000
    let hysteresis = (threshold_one - threshold_zero) * 1000
    echo "vos_middle_mv = $&vos"
    echo "hysteresis_mv = $&hysteresis"
  end
  if search = 3
    let vos = (threshold - nominal) * 1000
    echo "vos_lower_mv = $&vos"
  end
  let search = search + 1
end
quit 0
.endc

.end

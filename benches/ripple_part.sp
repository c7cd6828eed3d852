* Threshold band of one slice after one held state under supply ripple

* The ripple bench (benches/ripple.py) includes this file after the kit's header, the
* configured netlist and two .csparam lines, part_slice (0 upper, 1 middle, 2 lower)
* and part_held (the state held before the test symbols, 0 or 1).

.include ../circuits/pam4_slicer.spice
.include trim_code.spice

* solver
* KLU ran one part at ss_hot in 4.8 minutes against 5.8 with the default solver, beside
* the same other simulations, and gave the same figures.
.options klu

* trial inputs
* vp is the preset symbol before the test symbols at vd.
.param vd=0 vp=0.2

* supply ripple, 50 mV peak to peak at 37 MHz when on
.param ripple=0

* held states at the start
* The slice under test starts opposite to its preset, so the preset evaluation must flip it.
.param held_upper=0 held_middle=0 held_lower=1
.ic v(q_upper)={held_upper*vdd} v(q_n_upper)={vdd-held_upper*vdd}
.ic v(q_middle)={held_middle*vdd} v(q_n_middle)={vdd-held_middle*vdd}
.ic v(q_lower)={held_lower*vdd} v(q_n_lower)={vdd-held_lower*vdd}

.include output_load.spice

* supplies and reference
vdd vdd 0 sin({vdd} {ripple} 37meg 0 0 0)
vref vref_source 0 1.2
rref vref_source vref 50

* clock, rising edge at the centre of each 5 ns symbol
vclk clk_source 0 pulse(0 {vdd} 2.4n 200p 200p 2.3n 5n)
rclk clk_source clk 50

* input, preset symbol then test symbols from 5 ns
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
let periods = 0
let high_edge = 0
let centre = 0
let half_width = 0
let lo = 0
let hi = 0
let vtest = 0
let decision = 0
let search_phase = 0
let search_state = 0
let search_undecided = 0
let period = 0
let evaluation = 0
let plus_count = 0
let minus_count = 0
let undecided_count = 0
let threshold = 0
let threshold_free = 0
let threshold_edge = 0
let free_mv = 0
let edge_mv = 0
let stop = 0
let search = 0
* The print step is also ngspice's largest step. At 50 ps one part at tt ran in 1.6
* minutes against 5.1 at 10 ps, and each corner's largest move stayed the same (design
* notes, Runs side by side).
set time_step = 50p

* search resolution
* On the extracted bank at ss_hot two trials 0.1 mV apart next to the threshold both
* stay undecided, so the checks around an undecided trial stand 0.4 mV off it. Each
* band edge then takes five steps of its 16 mV bracket (doc/design_notes.rst).
let resolution = 4e-4

* supply from the operating point
op
let supply = v(vdd)
let latch_level = 0.9 * supply
destroy all

* part
if part_slice <> 0 & part_slice <> 1 & part_slice <> 2
  echo "ripple: part_slice is not 0, 1 or 2"
  quit 1
end
if part_held <> 0 & part_held <> 1
  echo "ripple: part_held is not 0 or 1"
  quit 1
end
if part_slice = 0
  set outp_node = x1.outp_upper
  set outn_node = x1.outn_upper
  set q_node = q_upper
  set held_param = held_upper
  let nominal = 2 / 18 * 1.2
end
if part_slice = 1
  set outp_node = x1.outp_middle
  set outn_node = x1.outn_middle
  set q_node = q_middle
  set held_param = held_middle
  let nominal = 0
end
if part_slice = 2
  set outp_node = x1.outp_lower
  set outn_node = x1.outn_lower
  set q_node = q_lower
  set held_param = held_lower
  let nominal = -2 / 18 * 1.2
end

* preset and edge
* The low edge of the band is held at 0 by its own decisions and the high edge at 1,
* so each edge is compared with the ripple-free threshold of the same history.
let high_edge = part_held
let held_state = part_held
if part_held = 1
  let preset = 0.2
  alterparam $held_param = 0
else
  let preset = -0.2
  alterparam $held_param = 1
end
set preset_value = "$&preset"
alterparam vp = $preset_value

* searches: ripple-free, then the band edge
let search = 0
while search < 2
  * The ripple-free window sits 10 uV off centre, so no trial falls on the exact balance
  * point of a mismatch-free middle slice, where nothing but numerical noise would decide.
  if search = 0
    let periods = 1
    let centre = nominal + 1e-5
    let half_width = 0.06
    alterparam ripple = 0
  end
  if search = 1
    let periods = 11
    let centre = threshold_free
    let half_width = 0.008
    alterparam ripple = 0.025
  end
  let stop = (periods + 1) * 5e-9 + 0.4e-9
  set stop_time = "$&stop"
  let lo = centre - half_width
  let hi = centre + half_width

  * threshold search
  let vtest = lo
  let search_phase = 0

  while search_phase < 5
    set vtest_value = "$&vtest"
    alterparam vd = $vtest_value
    reset
    tran $time_step $stop_time

    * preset evaluation and held state
    let dp = 999
    let dn = 999
    let held_level = 999
    meas tran dp find v($outp_node) when v(x1.latch)=$&latch_level fall=1 > /dev/null
    meas tran dn find v($outn_node) when v(x1.latch)=$&latch_level fall=1 > /dev/null
    meas tran held_level find v($q_node) when v(x1.latch)=$&latch_level rise=2 > /dev/null
    if dp = 999 | dn = 999 | held_level = 999
      echo "ripple: preset measure failed"
      quit 1
    end
    if held_state = 1
      if dp - dn < supply / 2
        echo "ripple: preset evaluation did not decide +1"
        quit 1
      end
    else
      if dn - dp < supply / 2
        echo "ripple: preset evaluation did not decide -1"
        quit 1
      end
    end
    if abs(held_level - held_state * supply) > 0.2 * supply
      echo "ripple: preset state not held before the test edge"
      quit 1
    end

    * test evaluations, each checked
    * Outputs less than vdd/2 apart when latch falls leave a period undecided.
    let plus_count = 0
    let minus_count = 0
    let undecided_count = 0
    let period = 0
    while period < periods
      let evaluation = period + 2
      set evaluation_value = "$&evaluation"
      let dp = 999
      let dn = 999
      meas tran dp find v($outp_node) when v(x1.latch)=$&latch_level fall=$evaluation_value > /dev/null
      meas tran dn find v($outn_node) when v(x1.latch)=$&latch_level fall=$evaluation_value > /dev/null
      if dp = 999 | dn = 999
        echo "ripple: trial measure failed"
        quit 1
      end
      if dp - dn > supply / 2
        let plus_count = plus_count + 1
      else
        if dn - dp > supply / 2
          let minus_count = minus_count + 1
        else
          let undecided_count = undecided_count + 1
        end
      end
      let period = period + 1
    end
    destroy all

.include ripple_decision.inc
.include threshold_search.inc
  end

  let threshold = (lo + hi) / 2
  if search = 0
    let threshold_free = threshold
  else
    let threshold_edge = threshold
  end
  let search = search + 1
end

* figures of this part
let free_mv = (threshold_free - nominal) * 1000
let edge_mv = (threshold_edge - threshold_free) * 1000
echo "part_slice = $&part_slice"
echo "part_held = $&part_held"
echo "threshold_free_mv = $&free_mv"
echo "edge_move_mv = $&edge_mv"
quit 0
.endc

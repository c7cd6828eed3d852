* Offset of the middle slice of the drawn bank alone

* Only comparator_bank is a cell of this configuration, so the blocks around it
* come from their schematics.
.include circuits/threshold_ladder.spice
.include circuits/clock_buffer.spice
.include circuits/nand2.spice
.include circuits/sr_latch.spice

* trial input
.param vd=0

* held states at the start
.param held=0
.ic v(q_upper)=0 v(q_n_upper)={vdd}
.ic v(q_middle)={held*vdd} v(q_n_middle)={vdd-held*vdd}
.ic v(q_lower)={vdd} v(q_n_lower)=0

* supplies and reference
vdd vdd 0 {vdd}
vref vref_source 0 1.2
rref vref_source vref 50

* clock, rising edge at the centre of the 5 ns symbol
vclk clk_source 0 pulse(0 {vdd} 2.4n 200p 200p 2.3n 5n)
rclk clk_source clk 50

* input, settled from the start at the trial level
vinp inp_source 0 pwl(0 1 0.1n {1+vd/2})
vinn inn_source 0 pwl(0 1 0.1n {1-vd/2})
rinp inp_source inp 50
rinn inn_source inn 50

* the bank with its neighbours
xladder vref ladder_67 ladder_68 ladder_69 tap_n ladder_71 ladder_72 ladder_73 ladder_74 tap_c ladder_76 ladder_77 ladder_78 ladder_79 tap_p ladder_81 ladder_82 ladder_83 ladder_84 0 threshold_ladder
xclock clk latch vdd 0 clock_buffer
xbank inp inn tap_p tap_n tap_c tap_c tap_n tap_p latch outp_upper outn_upper outp_middle outn_middle outp_lower outn_lower vdd 0 comparator_bank

* hold latches as the outputs' load, outn sets and outp resets
xhold_upper outn_upper outp_upper q_upper q_n_upper vdd 0 sr_latch
xhold_middle outn_middle outp_middle q_middle q_n_middle vdd 0 sr_latch
xhold_lower outn_lower outp_lower q_lower q_n_lower vdd 0 sr_latch

.save v(vdd) v(latch) v(outp_middle) v(outn_middle)

.control
* search state, kept in the constants plot
let supply = 0
let latch_level = 0
let lo = 0
let hi = 0
let vtest = 0
let decision = 0
let threshold = 0
let search_phase = 0
let search_state = 0
let search_undecided = 0
let vos = 0
set time_step = 10p

* search resolution, as in the offset bench
let resolution = 1e-4

* supply from the operating point
op
let supply = v(vdd)
let latch_level = 0.9 * supply
destroy all

* The window sits 10 uV off centre, so no trial falls on the exact balance point
* of a mismatch-free slice, where nothing but numerical noise would decide.
let lo = -0.06 + 1e-5
let hi = 0.06 + 1e-5
let vtest = lo
let search_phase = 0

while search_phase < 5
  set vtest_value = "$&vtest"
  alterparam vd = $vtest_value
  reset
  tran $time_step 5.4n

  * trial decision when latch falls
  * Outputs less than vdd/2 apart when latch falls leave the trial undecided.
  let dp = 999
  let dn = 999
  meas tran dp find v(outp_middle) when v(latch)=$&latch_level fall=1 > /dev/null
  meas tran dn find v(outn_middle) when v(latch)=$&latch_level fall=1 > /dev/null
  if dp = 999 | dn = 999
    echo "bank_offset: trial measure failed"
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

let vos = (lo + hi) / 2 * 1000
echo "vos_middle_mv = $&vos"
quit 0
.endc

.end

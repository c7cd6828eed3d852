* Stand-in comparator for the ripple band-edge search

* A test input, not part of the IP. It evaluates eleven periods, each against
* its own threshold as supply ripple would set it at that period's phase, and
* decides ideally outside a dead zone around that threshold. The test writes
* the title line and the parameters vd, dead, high_edge, centre and t0 to t10
* before this file.

* latch line, one evaluation every 5 ns from 1 ns
vdd vdd 0 1.8
vlatch latch 0 pulse(0 1.8 1n 100p 100p 2n 5n)

* input
vinput input 0 {vd}

* settings for the search, read from the operating point
vedge setting_edge 0 {high_edge}
vcentre setting_centre 0 {centre}

* threshold of each period, changed while latch is low
vtrip trip 0 pwl(0 {t0} 4n {t0} 4.1n {t1} 9n {t1} 9.1n {t2} 14n {t2} 14.1n {t3}
+ 19n {t3} 19.1n {t4} 24n {t4} 24.1n {t5} 29n {t5} 29.1n {t6} 34n {t6} 34.1n {t7}
+ 39n {t7} 39.1n {t8} 44n {t8} 44.1n {t9} 49n {t9} 49.1n {t10})

* decision
* outn falls above the threshold and outp below it, both stay high inside the dead zone.
bfall_n drive_n 0 v = v(latch) > 0.9 ? (v(input) - v(trip) > {dead} ? 0 : 1.8) : 1.8
bfall_p drive_p 0 v = v(latch) > 0.9 ? (v(trip) - v(input) > {dead} ? 0 : 1.8) : 1.8
rn drive_n outn 1k
rp drive_p outp 1k
cn outn 0 10f
cp outp 0 10f

.control
* full precision for print
set numdgt=12
let supply = 1.8
let latch_level = 0.9 * supply
let periods = 11
let high_edge = 0
let centre = 0
let lo = 0
let hi = 0
let vtest = 0
let decision = 0
let threshold = 0
let search_phase = 0
let search_state = 0
let search_undecided = 0
let resolution = 4e-4
let trials = 0
let period = 0
let evaluation = 0
let plus_count = 0
let minus_count = 0
let undecided_count = 0
let dp = 0
let dn = 0

* settings
op
let high_edge = v(setting_edge)
let centre = v(setting_centre)
destroy all

* bracket as in the ripple bench's band edges
let lo = centre - 0.008
let hi = centre + 0.008
let vtest = lo
let search_phase = 0

while search_phase < 5
  set vtest_value = "$&vtest"
  alterparam vd = $vtest_value
  reset
  tran 10p 55n
  let trials = trials + 1

  * decision of each period when latch falls
  let plus_count = 0
  let minus_count = 0
  let undecided_count = 0
  let period = 0
  while period < periods
    let evaluation = period + 1
    set evaluation_value = "$&evaluation"
    let dp = 999
    let dn = 999
    meas tran dp find v(outp) when v(latch)=$&latch_level fall=$evaluation_value > /dev/null
    meas tran dn find v(outn) when v(latch)=$&latch_level fall=$evaluation_value > /dev/null
    if dp = 999 | dn = 999
      echo "stand-in: trial measure failed"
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

.include benches/ripple_decision.inc
.include benches/threshold_search.inc
end

print threshold
echo "trials = $&trials"
quit 0
.endc

.end

* Stand-in comparator for the threshold search

* A test input, not part of the IP. Its decision is ideal outside a dead zone
* around the threshold and undecided inside it, as a latch too slow to resolve
* a small overdrive would be. The test writes the title line and the
* parameters vd, trip and dead before this file.

* latch line, one evaluation from 1 ns to 3 ns
vdd vdd 0 1.8
vlatch latch 0 pulse(0 1.8 1n 100p 100p 2n 10n)

* input
vinput input 0 {vd}

* decision
* outn falls above the threshold and outp below it, both stay high inside the dead zone.
bfall_n drive_n 0 v = v(latch) > 0.9 ? (v(input) - {trip} > {dead} ? 0 : 1.8) : 1.8
bfall_p drive_p 0 v = v(latch) > 0.9 ? ({trip} - v(input) > {dead} ? 0 : 1.8) : 1.8
rn drive_n outn 1k
rp drive_p outp 1k
cn outn 0 10f
cp outp 0 10f

.control
* full precision for print
set numdgt=12
let supply = 1.8
let latch_level = 0.9 * supply
let lo = 0
let hi = 0
let vtest = 0
let decision = 0
let threshold = 0
let search_phase = 0
let search_state = 0
let search_undecided = 0
let resolution = 1e-4
let trials = 0
let dp = 0
let dn = 0

* bracket as in the offset bench
let lo = -0.06 + 1e-5
let hi = 0.06 + 1e-5
let vtest = lo
let search_phase = 0

while search_phase < 5
  set vtest_value = "$&vtest"
  alterparam vd = $vtest_value
  reset
  tran 10p 4n
  let trials = trials + 1

  * decision when latch falls
  let dp = 999
  let dn = 999
  meas tran dp find v(outp) when v(latch)=$&latch_level fall=1 > /dev/null
  meas tran dn find v(outn) when v(latch)=$&latch_level fall=1 > /dev/null
  if dp = 999 | dn = 999
    echo "stand-in: trial measure failed"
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

print threshold
echo "trials = $&trials"
quit 0
.endc

.end

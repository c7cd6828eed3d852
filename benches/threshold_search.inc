* Threshold search, one step after each trial
*
* Included in a .control loop after a trial at vtest has set decision to +1, -1
* or 0 for undecided. The caller makes lo, hi, resolution, vtest, decision and
* search_phase before its first simulation, so that they live in the constants
* plot, sets vtest = lo and search_phase = 0 for each search, and loops while
* search_phase < 5. The threshold is then the midpoint of [lo, hi], within the
* resolution.
*
* An undecided trial is normal close to the threshold, where the latch cannot
* resolve the overdrive inside its window. The search then tries one resolution
* below and above it. If both decide as they should, it ends at the undecided
* trial. If not, that trial was undecided too far from the threshold and the run
* fails.

* Vectors made while a simulation's plot is current vanish with that plot.
setplot const
let search_state = search_phase

* inputs
if decision <> -1 & decision <> 0 & decision <> 1
  echo "search: decision is not -1, 0 or +1"
  quit 1
end
if search_state <> 0 & search_state <> 1 & search_state <> 2 & search_state <> 3 & search_state <> 4
  echo "search: phase is not 0 to 4"
  quit 1
end
if resolution <= 0 | lo >= hi
  echo "search: empty bracket or no resolution"
  quit 1
end

* trial count
if search_state = 0
  let search_count = 0
end
let search_count = search_count + 1
if search_count > 60
  echo "search: no end after 60 trials"
  quit 1
end

* bracket ends
if search_state = 0
  if decision <> -1
    echo "search: low end of the bracket does not decide -1"
    quit 1
  end
  let search_phase = 1
  let vtest = hi
end
if search_state = 1
  if decision <> 1
    echo "search: high end of the bracket does not decide +1"
    quit 1
  end
  let search_phase = 2
end

* bisection
if search_state = 2
  if decision = 0
    let search_undecided = vtest
    let search_phase = 3
    let vtest = search_undecided - resolution
  else
    if decision = 1
      let hi = vtest
    else
      let lo = vtest
    end
  end
end

* checks around an undecided trial
if search_state = 3
  if decision <> -1
    echo "search: undecided trial further than the resolution from the threshold"
    quit 1
  end
  let lo = vtest
  let search_phase = 4
  let vtest = search_undecided + resolution
end
if search_state = 4
  if decision <> 1
    echo "search: undecided trial further than the resolution from the threshold"
    quit 1
  end
  let hi = vtest
  let search_phase = 5
end

* next bisection trial or the end
if search_phase = 2
  if hi - lo > 2 * resolution
    let vtest = (lo + hi) / 2
  else
    let search_phase = 5
  end
end
if search_phase = 5
  let threshold = (lo + hi) / 2
end

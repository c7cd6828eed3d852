* Decision of a ripple trial from its periods
*
* Included in the ripple bench's .control loop after a trial has counted its
* periods that decided +1, -1 or neither, and before the threshold search. The
* low edge of the band is the lowest input at which some period decides +1, the
* high edge the highest at which some period still decides -1. A decided period
* that settles the trial outweighs an undecided one, which can only sit at its
* own phase's threshold. Otherwise an undecided period leaves the trial
* undecided, for the search to check at one resolution either side.

setplot const

* inputs
if high_edge <> 0 & high_edge <> 1
  echo "ripple decision: edge is not 0 or 1"
  quit 1
end
if plus_count < 0 | minus_count < 0 | undecided_count < 0
  echo "ripple decision: negative period count"
  quit 1
end
if plus_count + minus_count + undecided_count <> periods | periods < 1
  echo "ripple decision: period counts do not add up"
  quit 1
end

* high edge
let decision = 0
if high_edge = 1
  if minus_count > 0
    let decision = -1
  else
    if undecided_count = 0
      let decision = 1
    end
  end
end

* low edge
if high_edge = 0
  if plus_count > 0
    let decision = 1
  else
    if undecided_count = 0
      let decision = -1
    end
  end
end

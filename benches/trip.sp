* trip: input at which the hold latch's input buffer switches, set and reset sides

.include circuits/sr_latch.spice
.include circuits/nand2.spice

vsupply vdd 0 {vdd}
vinput input 0 0
xlatch input input q q_n vdd 0 sr_latch

.control
* Vectors made before the first analysis live in the constants plot and survive destroy.
let trip_set = -1
let trip_reset = -1
dc vinput 0 2.0 1m
let half_supply = v(vdd)[0]/2
let set_found = -1
let reset_found = -1
meas dc set_found when v(xlatch.set_buffered)=$&half_supply cross=1 > /dev/null
meas dc reset_found when v(xlatch.reset_buffered)=$&half_supply cross=1 > /dev/null
let trip_set = set_found
let trip_reset = reset_found
if trip_set <= 0 or trip_reset <= 0
  echo "error: no trip point of the input stage"
  quit 1
end
echo "trip_set_v = $&trip_set"
echo "trip_reset_v = $&trip_reset"
.endc

.end

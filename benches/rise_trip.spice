* Static rising trip, for decks that include it after fall_trip.spice: a ramp of VSWEEP alone
* (main = 0) from 5 mV below fall_v to 85 mV above it in rise_time, a vector that the deck sets
* just before the include, holds the reset state until the rise, and rise.txt keeps v(cmp) and
* v(vdd) for measure.py. The deck's own supply is restored and the circuit reset afterwards.
.control
alterparam main = 0
let from = fall_v - 5m
let to = fall_v + 85m
let stop = rise_time + 50u
alterparam sweep_from = $&from
alterparam sweep_to = $&to
alterparam sweep_time = $&rise_time
reset
tran 1u $&stop 0 1u
wrdata rise.txt v(cmp) v(vdd)
destroy all
alterparam main = 1
alterparam sweep_from = 0
alterparam sweep_to = 0
reset
.endc

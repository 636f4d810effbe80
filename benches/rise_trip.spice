* Static rising trip, for decks that include it after fall_trip.spice: VSWEEP alone (main = 0)
* holds 5 mV below fall_v, so that the monitor starts in its reset state, climbs in 50 us to
* 20 mV above fall_v, below any rising trip that the hysteresis row accepts, and then at
* rise_rate (V/s, a vector that the deck sets just before the include) to 85 mV above fall_v.
* rise.txt keeps v(cmp) and v(vdd) for measure.py. The deck's own supply is restored and the
* circuit reset afterwards.
.control
alterparam main = 0
let from = fall_v - 5m
let mid = fall_v + 20m
let to = fall_v + 85m
let rise_time = 65m/rise_rate
let stop = rise_time + 120u
alterparam sweep_from = $&from
alterparam sweep_mid = $&mid
alterparam sweep_to = $&to
alterparam sweep_time = $&rise_time
reset
tran 2u $&stop 0 2u
wrdata rise.txt v(cmp) v(vdd)
destroy all
alterparam main = 1
alterparam sweep_from = 0
alterparam sweep_mid = 0
alterparam sweep_to = 0
reset
.endc

* Rising trip, for decks that include it after fall_trip.spice, with VSWEEP alone driving the
* supply. From an operating point 5 mV below fall_v, where the monitor is in reset, the supply
* climbs in 50 us to 28 mV above fall_v, below any rising trip that the hysteresis row accepts,
* and then at rise_rate (V/s, a vector that the deck sets) to 85 mV above fall_v. The transient
* stops once CMP has risen. rise.txt keeps v(cmp), v(vdd) and the source's v(sup) for measure.py.
.control
destroy all
alter vltest dc = 0
let from = fall_v - 5m
let mid = fall_v + 28m
let to = fall_v + 85m
let stop_at = 70u + 57m/rise_rate
let near_hz = rise_rate*3.3k
alter vsweep dc = $&from
alter @vsweep[pwl] = [ 0 $&from 20u $&from 70u $&mid $&stop_at $&to ]
alter @vnear[sin] = [ 0 1 $&near_hz ]
stop when v(cmp) > 1.3
tran 1u $&stop_at 0 20u
delete all
wrdata rise.txt v(cmp) v(vdd) v(sup)
destroy all
alter @vnear[sin] = [ 0 0 10k ]
.endc

* Falling trip in normal use, for decks that include it between their own control sections.
* VSWEEP alone drives the supply, so the deck's own supply must hold 0 V in transients. The deck
* sets the vector fall_guess (V), the expected trip, and may set the variable fall_name, the name
* written to static.txt (fall_v). The trip is also left in the vector fall_v, and the lag
* correction in the vector correction.
*
* Each ramp starts from an operating point at 1.70 V with TEST low, above any rising trip that
* the rows accept, so that the monitor is released. The supply then drops in 20 us to the ramp's
* start and falls until CMP does. Near balance the comparator lags the ramp and reads the trip
* low by about c*rate^p, with p between 0.58 and 0.69 at the three corners (ramps of 20, 5 and
* 1.25 V/s). The trip is read on ramps of 5 and 1.25 V/s, and the lag is extrapolated to zero
* rate with p = 0.6: trip = slow + (slow - fast)/(4^0.6 - 1). The slow ramp starts 1.2 mV above
* the fast one's crossing, four of its own lags. The supply is read at the source, because
* behind a source resistance the monitor's own switching current dips VDD by up to 0.7 mV just
* as CMP crosses.
*
* A deck that sets the variable fall_lag (V), the lag that an earlier search of the same run
* found at 1.25 V/s, gets one ramp of 1.25 V/s from 4 mV above fall_guess, and the trip is its
* crossing plus fall_lag.
.control
destroy all
alter vltest dc = 0
set name = fall_v
if $?fall_name
  set name = $fall_name
end
let rates = vector(2)
let rates[0] = 5
let rates[1] = 1.25
let leads = vector(2)
let leads[0] = 8m
let leads[1] = 1.2m
let ramp = 0
if $?fall_lag
  let ramp = 1
  let leads[1] = 4m
end
let first = ramp
let crossing = vector(2)
let found = vector(3)

* RAMPS
* A crossing before the first ramp begins means a trip above its start: that ramp then starts
* again just below the release level. A time step that spans the crossing by more than 20 uV of
* supply leaves it unresolved: that ramp runs again with steps eight times shorter.
let start = fall_guess + leads[ramp]
let tries = 0
let fine = 1
while ramp < 2
  let rate = rates[ramp]
  let ramp_at = 40u
  let stop_at = ramp_at + (start - 1.45)/rate
  let step_max = 150u/rate/fine
  let near_hz = rate*3.3k*fine
  alter vsweep dc = 1.70
  alter @vsweep[pwl] = [ 0 1.70 20u 1.70 $&ramp_at $&start $&stop_at 1.45 ]
  alter @vnear[sin] = [ 0 1 $&near_hz ]
  stop when v(cmp) < 0.7
  tran 1u $&stop_at 0 $&step_max
  delete all
  let half = v(cmp) - 0.5*v(vdd)
  * a failed meas keeps the value it had, so a ramp with no crossing reads -1
  let fall_at = -1
  meas tran fall_at when half=0 fall=last
  meas tran fall_level find v(sup) at=fall_at
  * supply travel in the time step that holds the crossing, where CMP falls once
  let above = mean(half gt 0)*length(half)
  let gap = (time[above] - time[above - 1])*rate
  let found[0] = fall_at
  let found[1] = fall_level
  let found[2] = gap
  destroy all
  if found[0] lt 0
    echo "Error: CMP does not fall on the ramp from $&start V at $&rate V/s"
    quit 1
  end
  if found[0] lt ramp_at
    let tries = tries + 1
    if tries gt 1
      echo "Error: CMP falls above $&start V"
      quit 1
    end
    let start = 1.69
  else
    if found[2] gt 20u
      let gap_uv = found[2]*1e6
      if fine gt 1
        echo "Error: the time step across the crossing at $&rate V/s spans $&gap_uv uV of supply"
        quit 1
      end
      echo "ramp of $&rate V/s: the time step across the crossing spans $&gap_uv uV, run again"
      let fine = 8
    else
      let crossing[ramp] = found[1]
      let ramp = ramp + 1
      let fine = 1
      if ramp lt 2
        let start = found[1] + leads[ramp]
      end
    end
  end
end
alter @vnear[sin] = [ 0 0 10k ]

* ZERO-RATE EXTRAPOLATION
* The slower ramp must read the trip higher, by a few tenths of a mV.
if $?fall_lag
  let correction = $fall_lag
  unset fall_lag
else
  let lag = crossing[1] - crossing[0]
  if lag le 0
    echo "Error: the ramp of 1.25 V/s reads the trip below the ramp of 5 V/s: $&crossing"
    quit 1
  end
  if lag gt 1m
    echo "Error: the ramps of 5 and 1.25 V/s read the trip more than 1 mV apart: $&crossing"
    quit 1
  end
  let correction = lag/(4^0.6 - 1)
end
let fall_v = crossing[1] + correction
echo "$name $&fall_v" >> static.txt
let crossing_uv = (crossing[first,1] - 1.45)*1e6
let correction_uv = correction*1e6
echo "$name: crossings $&crossing_uv uV above 1.45 V, correction $&correction_uv uV"
.endc
